power, VDDA: bk_tx keyed for one 1 bit and one 0 bit

.include ../ip/bk_osc.sp
.include ../ip/bk_coil.sp
.include ../ip/bk_buf.sp
.include ../ip/bk_tx.sp

* trim code 6, the typical corner's own
.param tune3=0 tune2=1 tune1=1 tune0=0

vdda vdda 0 {vdd}
vkeybuf keysupply 0 {vdd}

* The key source stands in for the sequencer, so the bit clock of this deck is the key's own
* timing: the 1 bit runs from 20 to 520 ns and the 0 bit to 1020 ns. The key buffer runs from its
* own source because it belongs to VDDD, where its current is added.
* The run starts from the operating point with the key low, which stands for an idle of unbounded
* length, so the 20 ns before the key rises give the keyed-off current after a long idle.
vkeysrc keysrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 499.5n 2u)
rkeysrc keysrc keyin 50
xkeybuf key keyin keysupply 0 sg13g2_buf_4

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

xtx vdda 0 iref key key tune3 tune2 tune1 tune0 code0 diven div outp outn bk_tx
rantenna outp outn 74

.save v(key) i(vdda) i(vkeybuf)

* the step is held to 20 ps from 10 ns before the rising key to 50 ns after the falling one and left
* to the truncation error up to 1 ns in the 0 bit, where the tank has rung down. The current after
* the burst depends on the step held in it, so the burst keeps the 20 ps of the burst bench.
vstepwindow stepwindow 0 pwl(0 0 10n 0 10.1n 1 570n 1 570.1n 0)
.model stepmod step_bound step=20p threshold=0.5
nstep stepwindow 0 stepmod

.control
pre_osdi $ROOT/build/va/step_bound.osdi
set wr_singlescale
set wr_vecnames
option numdgt=7 klu
tran 20p 1030n 0 1n
wrdata power_vdda.txt v(key) i(vdda) i(vkeybuf)
.endc

.end
