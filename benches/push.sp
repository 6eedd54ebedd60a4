* push: bk_tx carrier at a fixed trim code over the supply range

.include ../ip/bk_osc.sp
.include ../ip/bk_coil.sp
.include ../ip/bk_buf.sp
.include ../ip/bk_tx.sp

* the supply is swept by alterparam in the control block: 1.2, 1.08 and 1.32 V
.param vsup=1.2

* trim code 7 (0111), the middle of the range
.param tune3=0 tune2=1 tune1=1 tune0=1

vsupply supply 0 {vsup}
xtx supply 0 iref key key tune3 tune2 tune1 tune0 code0 diven div outp outn bk_tx

* key high from 5 ns on
vkeysrc keysrc 0 pulse(0 {vsup} 5n 0.5n 0.5n 1u 2u)
rkeysrc keysrc keyin 50
xkeybuf key keyin supply 0 sg13g2_buf_4

* static trim pins
vtune3 tune3src 0 {tune3*vsup}
vtune2 tune2src 0 {tune2*vsup}
vtune1 tune1src 0 {tune1*vsup}
vtune0 tune0src 0 {tune0*vsup}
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

* antenna
rantenna outp outn 74

.save v(outp) v(outn)

* the step is held to 20 ps from 45 ns, ahead of the carrier's window, and left to the truncation
* error up to 1 ns before it
vstepwindow stepwindow 0 pwl(0 0 45n 0 45.1n 1)
.model stepmod step_bound step=20p threshold=0.5
nstep stepwindow 0 stepmod

.control
pre_osdi $ROOT/build/va/step_bound.osdi
set wr_singlescale
set wr_vecnames
option numdgt=7 klu

tran 10p 100n 0 1n
wrdata push_1v20.txt v(outp) v(outn)

alterparam vsup=1.08
reset
* reset drops the options set above
option numdgt=7 klu
tran 10p 100n 0 1n
wrdata push_1v08.txt v(outp) v(outn)

alterparam vsup=1.32
reset
* reset drops the options set above
option numdgt=7 klu
tran 10p 100n 0 1n
wrdata push_1v32.txt v(outp) v(outn)
.endc

.end
