* burst: bk_tx keyed once, 400 ns on and 300 ns off

.include ../ip/bk_osc.sp
.include ../ip/bk_coil.sp
.include ../ip/bk_buf.sp

* trim code, replaced by the corner's own code from the search
.param tune3=0 tune2=1 tune1=1 tune0=1

* separate supplies so that each block's current can be read
vcore core 0 {vdd}
vtap tap 0 {vdd}
vbuffer buffer 0 {vdd}
vlogic logic 0 {vdd}

* the three leaf cells wired as in bk_tx
* the core's ground and reference pin carry 0 V sources, so the tail current comes from pin currents
xosc core coreground irefpin key tune3 tune2 tune1 tune0 code0 tp tn nbias keyd bk_osc
vcoreground coreground 0 0
virefpin iref irefpin 0
xbuf buffer 0 tp tn nbias key outp outn bk_buf
xcoil tp tn tap bk_coil

* wire loads outside the drawn core, as in bk_tx
xwp tp 0 cparasitic c=60f
xwn tn 0 cparasitic c=60f
xwbufkey key 0 cparasitic c=20f
xwbias nbias 0 cparasitic c=20f
xwoutp outp 0 cparasitic c=50f
xwoutn outn 0 cparasitic c=50f

* key high from 20 to 420 ns, and again from 720 ns after 300 ns off
* the run starts from the operating point with the key low, which stands for an idle of unbounded
* length, so the state before the first edge is the state after a long idle
vkeysrc keysrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 400n 700n)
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

* antenna
rantenna outp outn 74

* sink replicas for the margin figure, each at its sink's own gate and drain voltage
* (the sinks inside an extracted buffer have no device names to probe)
egatep replicagatep 0 xbuf.gatep 0 1
edrainp replicadrainp 0 xbuf.sinkp 0 1
xreplicap replicadrainp replicagatep 0 0 sg13_lv_nmos w=108u l=0.25u ng=36
egaten replicagaten 0 xbuf.gaten 0 1
edrainn replicadrainn 0 xbuf.sinkn 0 1
xreplican replicadrainn replicagaten 0 0 sg13_lv_nmos w=108u l=0.25u ng=36

* follower replicas, each at its follower's own terminal voltages, for the follower's least current
efgatep followgatep 0 tp 0 1
efdrainp followdrainp 0 xbuf.drainp 0 1
efsourcep followsourcep 0 xbuf.sourcep 0 1
vfollowp followdrainp followmeterp 0
xfollowreplicap followmeterp followgatep followsourcep 0 sg13_lv_nmos w=120u l=0.25u ng=24
efgaten followgaten 0 tn 0 1
efdrainn followdrainn 0 xbuf.drainn 0 1
efsourcen followsourcen 0 xbuf.sourcen 0 1
vfollown followdrainn followmetern 0
xfollowreplican followmetern followgaten followsourcen 0 sg13_lv_nmos w=120u l=0.25u ng=24

.save i(vbuffer) v(key) v(outp) v(outn) v(tp) v(tn) v(xbuf.sourcep) v(xbuf.sourcen) v(xbuf.sinkp) v(xbuf.sinkn)
+ i(vcoreground) i(vcore) i(virefpin) @n.xreplicap.nsg13_lv_nmos[vdss] @n.xreplican.nsg13_lv_nmos[vdss]
+ i(vfollowp) i(vfollown)
* every node of a thin-oxide device in the core and buffer, for the stress figures
.save v(buffer) v(core) v(coreground) v(irefpin) v(key) v(keyd) v(nbias) v(outn) v(outp) v(tn) v(tp) v(tune0)
+ v(tune1) v(tune2) v(tune3) v(xbuf.delayn) v(xbuf.drainn) v(xbuf.drainon) v(xbuf.drainor) v(xbuf.drainp)
+ v(xbuf.drainpre) v(xbuf.gaten) v(xbuf.gatep) v(xbuf.hold) v(xbuf.holdoff) v(xbuf.holdon) v(xbuf.holdstack)
+ v(xbuf.key) v(xbuf.keyb) v(xbuf.keyn) v(xbuf.keyoff) v(xbuf.keyon) v(xbuf.late) v(xbuf.sinkn) v(xbuf.sinknand)
+ v(xbuf.sinkp) v(xbuf.sinkstack) v(xbuf.sourcen) v(xbuf.sourcep) v(xosc.tail) v(xosc.xbank.a0)
+ v(xosc.xbank.a1) v(xosc.xbank.a2) v(xosc.xbank.a3) v(xosc.xbank.b0) v(xosc.xbank.b1) v(xosc.xbank.b2)
+ v(xosc.xbank.b3) v(xosc.xbank.feed0) v(xosc.xbank.feed1) v(xosc.xbank.feed2) v(xosc.xbank.feed3)
+ v(xosc.xbank.g0) v(xosc.xbank.g1) v(xosc.xbank.g2) v(xosc.xbank.g3) v(xosc.xbank.mid) v(xosc.xbank.off0)
+ v(xosc.xbank.off1) v(xosc.xbank.off2) v(xosc.xbank.off3) v(xosc.xkick.dummymid) v(xosc.xkick.keyb)
+ v(xosc.xkick.kickmid) v(xosc.xkick.late) v(xosc.xkick.pulse) v(xosc.xkick.slow) v(xosc.xkick.stack)
+ v(xosc.xtail.keyb) v(xosc.xtail.mid)
+ v(code0) v(xosc.xbank.a4) v(xosc.xbank.b4) v(xosc.xbank.feed4) v(xosc.xbank.g4) v(xosc.xbank.off4)

* The step is held to 20 ps from 10 ns before the first key edge to 50 ns after the falling one, and
* from 20 ns before the second rising edge, and left to the truncation error up to 1 ns in between,
* where the tank has rung down and only the slow hold and source levels are read.
vstepwindow stepwindow 0 pwl(0 0 10n 0 10.1n 1 470n 1 470.1n 0 700n 0 700.1n 1)
.model stepmod step_bound step=20p threshold=0.5
nstep stepwindow 0 stepmod

.control
pre_osdi $ROOT/build/va/step_bound.osdi
set wr_singlescale
set wr_vecnames
option numdgt=7 klu
tran 10p 745n 0 1n
wrdata burst.txt i(vbuffer) v(key) v(outp) v(outn) v(tp) v(tn) v(xbuf.sourcep) v(xbuf.sourcen) v(xbuf.sinkp)
+ v(xbuf.sinkn) i(vcoreground) i(vcore) i(virefpin) @n.xreplicap.nsg13_lv_nmos[vdss]
+ @n.xreplican.nsg13_lv_nmos[vdss]
+ i(vfollowp) i(vfollown)
wrdata stress.txt v(buffer) v(core) v(coreground) v(irefpin) v(key) v(keyd) v(nbias) v(outn) v(outp) v(tn) v(tp)
+ v(tune0) v(tune1) v(tune2) v(tune3) v(xbuf.delayn) v(xbuf.drainn) v(xbuf.drainon) v(xbuf.drainor) v(xbuf.drainp)
+ v(xbuf.drainpre) v(xbuf.gaten) v(xbuf.gatep) v(xbuf.hold) v(xbuf.holdoff) v(xbuf.holdon) v(xbuf.holdstack)
+ v(xbuf.key) v(xbuf.keyb) v(xbuf.keyn) v(xbuf.keyoff) v(xbuf.keyon) v(xbuf.late) v(xbuf.sinkn) v(xbuf.sinknand)
+ v(xbuf.sinkp) v(xbuf.sinkstack) v(xbuf.sourcen) v(xbuf.sourcep) v(xosc.tail) v(xosc.xbank.a0)
+ v(xosc.xbank.a1) v(xosc.xbank.a2) v(xosc.xbank.a3) v(xosc.xbank.b0) v(xosc.xbank.b1) v(xosc.xbank.b2)
+ v(xosc.xbank.b3) v(xosc.xbank.feed0) v(xosc.xbank.feed1) v(xosc.xbank.feed2) v(xosc.xbank.feed3)
+ v(xosc.xbank.g0) v(xosc.xbank.g1) v(xosc.xbank.g2) v(xosc.xbank.g3) v(xosc.xbank.mid) v(xosc.xbank.off0)
+ v(xosc.xbank.off1) v(xosc.xbank.off2) v(xosc.xbank.off3) v(xosc.xkick.dummymid) v(xosc.xkick.keyb)
+ v(xosc.xkick.kickmid) v(xosc.xkick.late) v(xosc.xkick.pulse) v(xosc.xkick.slow) v(xosc.xkick.stack)
+ v(xosc.xtail.keyb) v(xosc.xtail.mid)
+ v(code0) v(xosc.xbank.a4) v(xosc.xbank.b4) v(xosc.xbank.feed4) v(xosc.xbank.g4) v(xosc.xbank.off4)
.endc

.end
