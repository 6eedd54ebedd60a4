* div: bk_div on the keyed core with the buffer off, then the buffer keyed on

.include ../ip/bk_osc.sp
.include ../ip/bk_coil.sp
.include ../ip/bk_buf.sp
.include ../ip/bk_div.sp

* bank code, replaced by the bench for each run
.param tune3=0 tune2=0 tune1=0 tune0=0 code0=0

* the divider has its own supply so that its current can be read
vcore core 0 {vdd}
vdivider divider 0 {vdd}
vlogic logic 0 {vdd}

* the leaf cells wired as in bk_tx, with the divider on the tank
* each divider input is metered on the divider's side of its wire load, so the load figures are
* the divider's own
xosc core 0 iref key tune3 tune2 tune1 tune0 code0 tp tn nbias keyd bk_osc
xbuf core 0 tp tn nbias bufkey outp outn bk_buf
xcoil tp tn core bk_coil
vdivp tp divp 0
vdivn tn divn 0
xdiv divider 0 divp divn diven div bk_div

* wire loads outside the drawn core, as in bk_tx
xwp tp 0 cparasitic c=60f
xwn tn 0 cparasitic c=60f
xwbufkey bufkey 0 cparasitic c=20f
xwbias nbias 0 cparasitic c=20f
xwoutp outp 0 cparasitic c=50f
xwoutn outn 0 cparasitic c=50f

* estimated wire loads of the divider: a short run from each tank side, and DIV to the logic
xwdivp tp 0 cparasitic c=10f
xwdivn tn 0 cparasitic c=10f
xwdiven diven 0 cparasitic c=10f
xwdiv div 0 cparasitic c=20f

* the logic's flop clocked by DIV, toggling
xflop count countn div countn logic logic 0 sg13g2_dfrbp_1

* KEY high from 10 ns, DIVEN high from 45 to 175 ns, BUFKEY high from 175 ns
* the divider is read disabled from the start, first with the tank quiet and then running, and is
* enabled with the carrier running, which is its own start-up; the buffer is keyed on last, for the
* sent carrier
vkeysrc keysrc 0 pulse(0 {vdd} 10n 0.5n 0.5n 1u 2u)
rkeysrc keysrc keyin 50
xkeybuf key keyin logic 0 sg13g2_buf_4
vdivensrc divensrc 0 pulse(0 {vdd} 45n 0.5n 0.5n 130n 2u)
rdivensrc divensrc divenin 50
xdivenbuf diven divenin logic 0 sg13g2_buf_1
vbufkeysrc bufkeysrc 0 pulse(0 {vdd} 175n 0.5n 0.5n 1u 2u)
rbufkeysrc bufkeysrc bufkeyin 50
xbufkeybuf bufkey bufkeyin logic 0 sg13g2_buf_4

* static code pins
vtune3 tune3src 0 {tune3*vdd}
vtune2 tune2src 0 {tune2*vdd}
vtune1 tune1src 0 {tune1*vdd}
vtune0 tune0src 0 {tune0*vdd}
rtune3 tune3src tune3 50
rtune2 tune2src tune2 50
rtune1 tune1src tune1 50
rtune0 tune0src tune0 50
vcode0 code0src 0 {code0*vdd}
rcode0 code0src code0 50

* reference current
iref 0 iref 100u
rref iref 0 1meg
cref iref 0 0.5p

* antenna
rantenna outp outn 74

.save v(key) v(diven) v(bufkey) v(tp) v(tn) v(div) v(outp) v(outn) i(vdivider) i(vdivp) i(vdivn)
* every node of a thin-oxide device in the divider, for the stress figure
.save v(divider) v(divp) v(divn) v(xdiv.divenb) v(xdiv.inp) v(xdiv.limp) v(xdiv.sqp)
+ v(xdiv.inn) v(xdiv.limn) v(xdiv.sqn) v(xdiv.bias) v(xdiv.head) v(xdiv.clkstack) v(xdiv.clk) v(xdiv.clkbstack)
+ v(xdiv.clkb) v(xdiv.m) v(xdiv.d) v(xdiv.mb) v(xdiv.mfb) v(xdiv.s) v(xdiv.norstack) v(xdiv.q)
+ v(xdiv.sfb) v(xdiv.divb)

* the step is left to the truncation error: edges are counted, not timed, and the load and
* antenna figures are single tones over whole periods
.control
set wr_singlescale
set wr_vecnames
option numdgt=7 klu
tran 100p 210n
wrdata div.txt v(key) v(diven) v(bufkey) v(tp) v(tn) v(div) v(outp) v(outn) i(vdivider) i(vdivp) i(vdivn)
wrdata stress.txt v(divider) v(divp) v(divn) v(diven) v(div) v(xdiv.divenb) v(xdiv.inp) v(xdiv.limp)
+ v(xdiv.sqp) v(xdiv.inn) v(xdiv.limn) v(xdiv.sqn) v(xdiv.bias) v(xdiv.head) v(xdiv.clkstack)
+ v(xdiv.clk) v(xdiv.clkbstack) v(xdiv.clkb) v(xdiv.m) v(xdiv.d) v(xdiv.mb) v(xdiv.mfb) v(xdiv.s)
+ v(xdiv.norstack) v(xdiv.q) v(xdiv.sfb) v(xdiv.divb)
.endc

.end
