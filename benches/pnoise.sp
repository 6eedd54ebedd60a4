pnoise: noise densities and amplitude of the keyed-on core for a Leeson estimate
.include ../ip/bk_osc.sp
.include ../ip/bk_coil.sp

* supply and references
vsupply vdda 0 {vdd}
iref 0 iref 100u
rref iref 0 1meg
cref iref 0 0.5p

* key held high through a kit buffer
vkey keysrc 0 {vdd}
rkey keysrc keyin 50
xkeybuf key keyin vdda 0 sg13g2_buf_4

* code 7
vtune3 tunesrc3 0 0
vtune2 tunesrc2 0 {vdd}
vtune1 tunesrc1 0 {vdd}
vtune0 tunesrc0 0 {vdd}
rtune3 tunesrc3 tune3 50
rtune2 tunesrc2 tune2 50
rtune1 tunesrc1 tune1 50
rtune0 tunesrc0 tune0 50

* core and coil; nbias and keyd carry the buffer gates they feed in the transmitter
xosc vdda 0 iref key tune3 tune2 tune1 tune0 tp tn nbias keyd bk_osc
xcoil tp tn vdda bk_coil

* wire loads outside the drawn core, as in bk_tx
xwp tp 0 cparasitic c=60f
xwn tn 0 cparasitic c=60f
xwkey keyd 0 cparasitic c=20f
xwbias nbias 0 cparasitic c=20f
cnbias nbias 0 0.7p
ckeyd keyd 0 0.1p

* test current across the tank, zero at dc, to refer the noise to a differential current
itest tp tn dc 0 ac 1

* kick for the transient only: zero at the operating point, so .noise sees the balanced pair
istart tp 0 pulse(0 1m 1n 0.1n 0.1n 0.5n 1)

* test current at the core's own tail net, zero at dc; the noise there referred to it is the tail's
itailtest 0 xosc.tail dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* noise runs only with nothing on the save list
* tank and pair, referred to the test current
noise v(tp,tn) itest dec 50 100meg 2g
setplot noise1
wrdata tank.txt inoise_spectrum

* tail, as a current at its own net
noise v(xosc.tail) itailtest dec 50 100meg 2g
setplot noise3
wrdata tail.txt inoise_spectrum

* amplitude and carrier
save v(tp) v(tn)
tran 10p 80n
wrdata carrier.txt v(tp) v(tn)
.endc

.end
