model, core: bk_osc on bk_coil, loaded by bk_buf and the antenna, keyed on once

.include ../ip/bk_osc.sp
.include ../ip/bk_coil.sp
.include ../ip/bk_buf.sp

* trim code, replaced by the corner's own code from the search
.param tune3=0 tune2=1 tune1=1 tune0=1

* separate supplies, so that the core's own current can be read
vcore core 0 {vdd}
vtap tap 0 {vdd}
vbuffer buffer 0 {vdd}
vlogic logic 0 {vdd}

* the leaf cells wired as in bk_tx
xosc core 0 iref key tune3 tune2 tune1 tune0 code0 tp tn nbias keyd bk_osc
xbuf buffer 0 tp tn nbias key outp outn bk_buf
xcoil tp tn tap bk_coil
rantenna outp outn 74

* wire loads outside the drawn core, as in bk_tx
xwp tp 0 cparasitic c=60f
xwn tn 0 cparasitic c=60f
xwbufkey key 0 cparasitic c=20f
xwbias nbias 0 cparasitic c=20f
xwoutp outp 0 cparasitic c=50f
xwoutn outn 0 cparasitic c=50f

* key high from 10 to 310 ns, and the record cut once the tank has rung down
vkeysrc keysrc 0 pulse(0 {vdd} 10n 0.5n 0.5n 299.5n 1u)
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
vcode0 code0src 0 0
rcode0 code0src code0 50

* reference current
iref 0 iref 100u
rref iref 0 1meg
cref iref 0 0.5p

* the time step is held to 20 ps from just before the key edge, where the fits read the record
vwindow window 0 pwl(0 0 9.5n 0 9.6n 1)
.model stepmod step_bound step=20p threshold=0.5
nstep window 0 stepmod

.save v(key) v(tp) v(tn) v(outp) v(outn) i(vcore) i(vtap)

.control
pre_osdi $ROOT/build/va/step_bound.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7 klu
tran 10p 345n 0 5n
wrdata core.txt v(key) v(tp) v(tn) v(outp) v(outn) i(vcore) i(vtap)
.endc

.end
