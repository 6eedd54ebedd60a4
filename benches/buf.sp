* buf: bk_buf keyed on, its inputs driven about VDDA at 433 MHz with 0.7 V peak differential

.include ../ip/bk_buf.sp

vbuffer buffer 0 {vdd}
vlogic logic 0 {vdd}

xbuf buffer 0 tp tn nbias keyd outp outn bk_buf

* output runs to the pads, and the antenna
xwoutp outp 0 cparasitic c=50f
xwoutn outn 0 cparasitic c=50f
rantenna outp outn 74

* nbias as the core makes it: the reference diode unit at 100 uA behind 1 kohm and 20 pF
iref 0 iref 100u
rref iref 0 1meg
cref iref 0 0.5p
xdiode iref iref 0 0 sg13_lv_nmos w=6u l=0.25u ng=2
xrbias iref nbias 0 rppd w=1u l=4u
xcbias1 nbias 0 cap_cmim w=57.7u l=57.7u
xcbias2 nbias 0 cap_cmim w=57.7u l=57.7u
xcbias3 nbias 0 cap_cmim w=57.7u l=57.7u
xcbias4 nbias 0 cap_cmim w=57.7u l=57.7u

* tank drive, 0.35 V a side about VDDA, from 50 ohm
vtp tpsrc 0 sin({vdd} 0.35 433meg 0 0 0)
vtn tnsrc 0 sin({vdd} 0.35 433meg 0 0 180)
rtp tpsrc tp 50
rtn tnsrc tn 50

* key high from 10 ns, through a kit buffer
vkeysrc keysrc 0 pulse(0 {vdd} 10n 0.5n 0.5n 1u 2u)
rkeysrc keysrc keyin 50
xkeybuf keyd keyin logic 0 sg13g2_buf_4

.save v(outp) v(outn)

* steady window over 26 carrier periods
.control
tran 10p 160n 0 10p
let vout = v(outp) - v(outn)
meas tran vout_max max vout from=100n to=160n
meas tran vout_min min vout from=100n to=160n
let vout_pp_mv = 1000 * (vout_max - vout_min)
print vout_pp_mv
.endc

.end
