* burst: bk_tx keyed once, 400 ns on and 300 ns off

.include ../ip/bk_osc.sp
.include ../ip/bk_coil.sp
.include ../ip/bk_buf.sp

* trim code 7 (0111), the tt code
.param tune3=0 tune2=1 tune1=1 tune0=1

* separate supplies so that each block's current can be read
vcore core 0 {vdd}
vtap tap 0 {vdd}
vbuffer buffer 0 {vdd}
vlogic logic 0 {vdd}

* the three leaf cells wired as in bk_tx
xosc core 0 iref key tune3 tune2 tune1 tune0 tp tn nbias keyd bk_osc
xbuf buffer 0 tp tn nbias keyd outp outn bk_buf
xcoil tp tn tap bk_coil

* key high from 20 to 420 ns
vkeysrc keysrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 400n 2u)
rkeysrc keysrc keyin 50
xkeybuf key keyin logic 0 sg13g2_buf_4

* static trim pins
vtune3 tune3src 0 {tune3*vdd}
vtune2 tune2src 0 {tune2*vdd}
vtune1 tune1src 0 {tune1*vdd}
vtune0 tune0src 0 {tune0*vdd}
rtune3 tune3src tune3 50
rtune2 tune2src tune2 50
rtune1 tune1src tune1 50
rtune0 tune0src tune0 50

* reference current
iref 0 iref 100u
rref iref 0 1meg
cref iref 0 0.5p

* antenna
rantenna outp outn 74

.save v(key) v(outp) v(outn) v(tp) v(tn) v(xbuf.sinkp) v(xbuf.sinkn)
.save @n.xbuf.xsinkp.nsg13_lv_nmos[vdss] @n.xbuf.xsinkn.nsg13_lv_nmos[vdss] @n.xosc.xtail.xmirror.nsg13_lv_nmos[ids]

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10p 720n 0 20p
wrdata burst.txt v(key) v(outp) v(outn) v(tp) v(tn) v(xbuf.sinkp) v(xbuf.sinkn) @n.xbuf.xsinkp.nsg13_lv_nmos[vdss] @n.xbuf.xsinkn.nsg13_lv_nmos[vdss] @n.xosc.xtail.xmirror.nsg13_lv_nmos[ids]
.endc

.end
