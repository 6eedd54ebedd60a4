trim: carrier of bk_tx at each tuning code, and at the ends of the five-bit range on three coils
.include ../ip/bk_tx.sp

* supply and reference
vsupply vdda 0 {vdd}
iref 0 iref 100u
rref iref 0 1meg
cref iref 0 0.5p

* key from a kit buffer, high for the whole run
vkey keysrc 0 pulse(0 {vdd} 2n 0.5n 0.5n 1u 2u)
rkey keysrc keyin 50
xkeybuf key keyin vdda 0 sg13g2_buf_4

* tuning pins and the fine bit, set by the loops below
vtune3 tunesrc3 0 0
vtune2 tunesrc2 0 0
vtune1 tunesrc1 0 0
vtune0 tunesrc0 0 0
rtune3 tunesrc3 tune3 50
rtune2 tunesrc2 tune2 50
rtune1 tunesrc1 tune1 50
rtune0 tunesrc0 tune0 50
vcode0 code0src 0 0
rcode0 code0src code0 50
vdiven divensrc 0 0
rdiven divensrc diven 50

* the board's coil, 60 nH within 5%
.param lcoil=60n

xtx vdda 0 iref key key tune3 tune2 tune1 tune0 code0 diven div outp outn bk_tx lcoil={lcoil}
rantenna outp outn 74

.save v(outp) v(outn)

* the step is held to 10 ps from 30 ns, ahead of the carrier's window, and left to the truncation
* error up to 1 ns before it
vstepwindow stepwindow 0 pwl(0 0 30n 0 30.1n 1)
.model stepmod step_bound step=10p threshold=0.5
nstep stepwindow 0 stepmod

.control
pre_osdi $ROOT/build/va/step_bound.osdi
set wr_singlescale
set wr_vecnames
option numdgt=7 klu
let high = @vsupply[dc]
let code = 0
while code < 16
  alter vtune0 dc = high * (code - 2 * floor(code / 2))
  alter vtune1 dc = high * (floor(code / 2) - 2 * floor(code / 4))
  alter vtune2 dc = high * (floor(code / 4) - 2 * floor(code / 8))
  alter vtune3 dc = high * floor(code / 8)

  * from 35 ns on, the carrier is within 0.01% of its value over 50 to 100 ns
  tran 10p 50n 33n 1n
  wrdata code{$&code}.txt v(outp) v(outn)
  let code = code + 1
end

* CODE 0 and CODE 31 on each coil, the fine bit on for CODE 31 (CODE 0 on 60 nH is TUNE 0 above)
foreach coil 60n 57n 63n
  alterparam lcoil = $coil
  reset
  * reset drops the options set here, and without klu each run takes twice as long
  option numdgt=7 klu
  foreach code 0 31
    if $code = 31 | $coil <> 60n
      alter vtune0 dc = high * $code / 31
      alter vtune1 dc = high * $code / 31
      alter vtune2 dc = high * $code / 31
      alter vtune3 dc = high * $code / 31
      alter vcode0 dc = high * $code / 31
      tran 10p 50n 33n 1n
      wrdata coil{$coil}_code{$code}.txt v(outp) v(outn)
    end
  end
end
.endc

.end
