* tx: bk_seq through d_cosim keys bk_tx with 1 0 1 1 1 0 at 2 Mb/s

.include ../ip/bk_tx.sp

* trim code, replaced by the corner's own code from the search
.param tune3=0 tune2=1 tune1=1 tune0=1

* pattern, PAT[0] first
.param pat0=1 pat1=0 pat2=1 pat3=1 pat4=1 pat5=0

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* bit clock: first rise e0 at 10 ns, EN at 20 ns, so PAT[0] is keyed at e3 = 1510 ns
vclk clksrc 0 pulse(0 {vdd} 10n 0.5n 0.5n 249.5n 500n)
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 20n 0 20.5n {vdd})
ren ensrc en 50

* static pattern pins
vpat0 pat0src 0 {pat0*vdd}
vpat1 pat1src 0 {pat1*vdd}
vpat2 pat2src 0 {pat2*vdd}
vpat3 pat3src 0 {pat3*vdd}
vpat4 pat4src 0 {pat4*vdd}
vpat5 pat5src 0 {pat5*vdd}
vpatlo patlosrc 0 0
rpat0 pat0src pat0 50
rpat1 pat1src pat1 50
rpat2 pat2src pat2 50
rpat3 pat3src pat3 50
rpat4 pat4src pat4 50
rpat5 pat5src pat5 50
rpatlo patlosrc patlo 50

* sequencer in Icarus, bits msb first ({CLK, EN} then PAT[31:0])
abridge [clk en patlo patlo patlo patlo patlo patlo patlo patlo patlo patlo patlo patlo patlo
+ patlo patlo patlo patlo patlo patlo patlo patlo patlo patlo patlo patlo patlo pat5 pat4 pat3 pat2 pat1 pat0]
+ [dclk den dpat31 dpat30 dpat29 dpat28 dpat27 dpat26 dpat25 dpat24 dpat23 dpat22 dpat21 dpat20 dpat19
+ dpat18 dpat17 dpat16 dpat15 dpat14 dpat13 dpat12 dpat11 dpat10 dpat9 dpat8 dpat7 dpat6 dpat5 dpat4 dpat3
+ dpat2 dpat1 dpat0] pinbridge
.model pinbridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
aseq [dclk den dpat31 dpat30 dpat29 dpat28 dpat27 dpat26 dpat25 dpat24 dpat23 dpat22 dpat21 dpat20 dpat19
+ dpat18 dpat17 dpat16 dpat15 dpat14 dpat13 dpat12 dpat11 dpat10 dpat9 dpat8 dpat7 dpat6 dpat5 dpat4 dpat3
+ dpat2 dpat1 dpat0] [dkey] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bk_seq_cosim.vvp"] delay=10p
akey [dkey] [keysrc] keybridge
.model keybridge dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
rkeysrc keysrc keyin 50
xkeybuf key keyin vddd 0 sg13g2_buf_4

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

* antenna
rantenna outp outn 74

.save v(clk) v(outp) v(outn)

* record from EN to 100 ns after the sixth slot, which ends at e9 = 4510 ns
.control
set wr_singlescale
set wr_vecnames
option numdgt=7 klu
* ngspice lowers trtol to 1 in a deck with XSPICE devices, so the default of 7 that the analog
* benches step at is set again here
set xtrtol=7
* the carrier's steps are left to the truncation error. The cap of 0.5 ns is for the idle
* stretches, and is half the Icarus tick, because the shim must not be stepped back by a whole tick.
tran 50p 4610n 20n 0.5n
wrdata tx.txt v(clk) v(outp) v(outn)
.endc

.end
