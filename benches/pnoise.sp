pnoise: noise densities and amplitude of the keyed-on core for a Leeson estimate
.include ../ip/bk_osc.sp
.include ../ip/bk_coil.sp
.include ../ip/bk_buf.sp

* supply and references
vsupply vdda 0 {vdd}
iref 0 iref 100u
rref iref 0 1meg
cref iref 0 0.5p

* key through a kit buffer: high at the operating point of .noise, and rising at 2 ns in the
* transient, whose operating point takes the pulse's first value, so the real key edge and kick
* start the tank
vkey keysrc 0 dc {vdd} pulse(0 {vdd} 2n 0.5n 0.5n 1 2)
rkey keysrc keyin 50
xkeybuf key keyin vdda 0 sg13g2_buf_4

* code 6, the code that the search of burst and tx finds at tt
vtune3 tunesrc3 0 0
vtune2 tunesrc2 0 {vdd}
vtune1 tunesrc1 0 {vdd}
vtune0 tunesrc0 0 0
rtune3 tunesrc3 tune3 50
rtune2 tunesrc2 tune2 50
rtune1 tunesrc1 tune1 50
rtune0 tunesrc0 tune0 50
vcode0 code0src 0 0
rcode0 code0src code0 50

* core and coil, loaded by the buffer and antenna as in bk_tx
xosc vdda 0 iref key tune3 tune2 tune1 tune0 code0 tp tn nbias keyd bk_osc
xcoil tp tn vdda bk_coil
xbuf vdda 0 tp tn nbias key outp outn bk_buf
rantenna outp outn 74

* wire loads outside the drawn core, as in bk_tx
xwp tp 0 cparasitic c=60f
xwn tn 0 cparasitic c=60f
xwbufkey key 0 cparasitic c=20f
xwbias nbias 0 cparasitic c=20f

* test current across the tank, zero at dc, to refer the noise to a differential current
itest tp tn dc 0 ac 1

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
