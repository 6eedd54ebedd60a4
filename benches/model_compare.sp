model, compare: bk_tx and the envelope model keyed 0 0 1 1 0 1 at 2 Mb/s from one key source

.include ../ip/bk_osc.sp
.include ../ip/bk_coil.sp
.include ../ip/bk_buf.sp
.include ../ip/bk_tx.sp

* trim code, replaced by the corner's own code from the search
.param tune3=0 tune2=1 tune1=1 tune0=1

vdda vdda 0 {vdd}
vmodel modelsupply 0 {vdd}
vlogic logic 0 {vdd}

* slots of 500 ns from 20 ns keyed 0 0 1 1 0 1, so the first burst follows a run of zeros and the
* second a run of ones
vkeysrc keysrc 0 pwl(0 0 1020n 0 1020.5n {vdd} 2020n {vdd} 2020.5n 0 2520n 0 2520.5n {vdd})
rkeysrc keysrc keyin 50
xkeybuf key keyin logic 0 sg13g2_buf_4
* BUFKEY follows KEY through a kit buffer of its own, as the logic drives the two pins
xbufkeybuf bufkey keyin logic 0 sg13g2_buf_4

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
vdiven divensrc 0 0
rdiven divensrc diven 50

* reference current
iref 0 iref 100u
rref iref 0 1meg
cref iref 0 0.5p

xtx vdda 0 iref key bufkey tune3 tune2 tune1 tune0 code0 diven div outp outn bk_tx
rantenna outp outn 74

* envelope model on its own supply and the same key, replaced by the corner's fit
.model envmod bk_tx
+ freq=4.32553e+08
+ amp=0.864317
+ kick=0.261842
+ tau_g=3.94819e-09
+ tau_d=6.7085e-09
+ gain=0.478162
+ sat=0.388498
+ knee=3.55
+ leak=0.0416073
+ tau_b=2.26444e-10
+ i_on=0.0101387
+ i_off=1.35663e-06
nenv key modelsupply 0 env carrier envmod

* The time step is held to 50 ps while the key is high and left to the truncation error control
* while it is low, where only the mean supply current is read. 50 ps is about the step that the
* tolerances choose on the carrier, and above it the rejected steps cost more than the limit saves.
.model stepmod step_bound step=50p threshold={0.5*vdd}
nstep key 0 stepmod

.save v(key) v(outp) v(outn) v(env) i(vdda) i(vmodel)

* cut 60 ns after the last rising edge, once that burst has started
.control
pre_osdi $ROOT/build/va/step_bound.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7 klu
tran 50p 2580n 0 5n
wrdata compare.txt v(key) v(outp) v(outn) v(env) i(vdda) i(vmodel)
.endc

.end
