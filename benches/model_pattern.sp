model, pattern: bk_seq through d_cosim keys the envelope model with 32 bits at 2 Mb/s

vmodel modelsupply 0 {vdd}
vlogic logic 0 {vdd}

* bit clock: first rise e0 at 10 ns, EN at 20 ns, so PAT[0] is keyed at e3 = 1510 ns
vclk clksrc 0 pulse(0 {vdd} 10n 0.5n 0.5n 249.5n 500n)
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 20n 0 20.5n {vdd})
ren ensrc en 50

* static pattern pins
vpathi pathisrc 0 {vdd}
rpathi pathisrc pathi 50
vpatlo patlosrc 0 0
rpatlo patlosrc patlo 50

* sequencer in Icarus, bits msb first ({CLK, EN} then PAT[31:0]). The pattern, PAT[0] first, is
* 1 0 1 1 1 0 0 0  1 0 1 0 0 1 1 1  1 1 0 0 0 0 0 1  1 0 1 0 1 1 0 0
* (isolated ones and zeros, and runs of two, three and five of each).
abridge [clk en patlo patlo pathi pathi patlo pathi patlo pathi pathi patlo patlo patlo patlo patlo
+ pathi pathi pathi pathi pathi patlo patlo pathi patlo pathi patlo patlo patlo pathi pathi pathi patlo pathi]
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
xkeybuf key keyin logic 0 sg13g2_buf_4

* envelope model, replaced by the corner's fit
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

.save v(clk) v(env)

* from EN to 10 ns past the last slot of one whole pattern period, which ends at e35 = 17510 ns
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1n 17.52u 0 1n
wrdata pattern.txt v(clk) v(env)
.endc

.end
