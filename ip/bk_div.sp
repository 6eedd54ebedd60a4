.subckt bk_div VDDA VSS TP TN DIVEN DIV

* junction areas from the model's own calculation (as=ad=0)
* the logic is 0.3u nmos and 0.6u pmos at l 0.2u: a long pmos leaks a quarter of a short one at
* ff_hot, where leakage sets the disabled current, and from 0.25 V a side the divider still
* toggles at 700 MHz at ss_cold

* enable
xenn divenb DIVEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xenp divenb DIVEN VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u

* limiters
* each tank side, at VDDA with 0.3 to 0.7 V a side, reaches an inverter through a cap_cmim with
* its top plate on the tank, and the inverter's input is biased at its trip point through rhigh
* from a shorted replica. The resistor meets the replica whether it runs or is held at VSS, so
* only the inverter's gate charge moves the tank load (about 3 fF) with the enable.
* 2u square: 6.3 fF at tt, 6.9 fF at ss_cold, 5.7 fF at ff_hot
xcoupp TP inp cap_cmim w=2u l=2u
* 162 kohm at tt, 236 kohm at ss_cold, 101 kohm at ff_hot: with about 9 fF on the input the high
* pass sits near 180 MHz at ff_hot, and from VSS the input charges so that DIV is right within
* 20 ns of DIVEN at ss_cold
xfeedp inp bias VSS rhigh w=0.5u l=50u
* 0.3u/0.6u, and the second stage at the same ratio so that it sits at the same trip point;
* wider limiters move the tank load more with the enable
xlimpn limp inp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xlimpp limp inp head head sg13_lv_pmos w=0.6u l=0.13u
xholdp limp divenb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsqpn sqp limp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsqpp sqp limp VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u

xcoupn TN inn cap_cmim w=2u l=2u
xfeedn inn bias VSS rhigh w=0.5u l=50u
xlimnn limn inn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xlimnp limn inn head head sg13_lv_pmos w=0.6u l=0.13u
xholdn limn divenb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsqnn sqn limn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsqnp sqn limn VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u

* trip point replica and header
* disabled, the inputs sit at VSS and ride the tank's swing there, so the pmos wells are on the
* header node, which is held at VSS too, to keep that swing off their gate to bulk
xbiasn bias bias VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbiasp bias bias head head sg13_lv_pmos w=0.6u l=0.13u
xholdbias bias divenb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xhead head divenb VDDA VDDA sg13_lv_pmos w=2u l=0.2u
xheadhold head divenb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* clocks
* clk = nor(sqp, divenb) and clkb = nand(sqn, DIVEN): both limiters rest alike, and the clocks
* rest complementary (clk low, clkb high), so the flop's two latches never open together
xclk1p clkstack sqp VDDA VDDA sg13_lv_pmos w=1.2u l=0.2u
xclk2p clk divenb clkstack VDDA sg13_lv_pmos w=1.2u l=0.2u
xclk1n clk sqp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclk2n clk divenb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclkb1n clkbstack sqn VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xclkb2n clkb DIVEN clkbstack VSS sg13_lv_nmos w=0.6u l=0.13u
xclkb1p clkb sqn VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u
xclkb2p clkb DIVEN VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u

* master latch, open while clk is low
* the transmission gates' pmos are short, so that less clock charge lands on the latch nodes,
* which still swing up to 0.2 V past the rails at ff_hot
xtgmn m clkb d VSS sg13_lv_nmos w=0.3u l=0.13u
xtgmp m clk d VDDA sg13_lv_pmos w=0.6u l=0.13u
xmin mb m VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmip mb m VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u
xmfn mfb mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmfp mfb mb VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u
xkmn m clk mfb VSS sg13_lv_nmos w=0.3u l=0.13u
xkmp m clkb mfb VDDA sg13_lv_pmos w=0.6u l=0.13u

* slave latch, open while clk is high
* its nor holds q low while disabled, so the flop's state is known before the first clock
xtgsn s clk mb VSS sg13_lv_nmos w=0.3u l=0.13u
xtgsp s clkb mb VDDA sg13_lv_pmos w=0.6u l=0.13u
xnor1p norstack s VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u
xnor2p q divenb norstack VDDA sg13_lv_pmos w=0.6u l=0.2u
xnor1n q s VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xnor2n q divenb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsfn sfb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsfp sfb q VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u
xksn s clkb sfb VSS sg13_lv_nmos w=0.3u l=0.13u
xksp s clk sfb VDDA sg13_lv_pmos w=0.6u l=0.13u

* toggle
xdn d q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdp d q VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u

* output
* 1u/2u drives a few flop clock pins and their wire, about 30 fF, with 10 to 90% edges of 92 to
* 218 ps over the corners
xo1n divb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xo1p divb q VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u
xo2n DIV divb VSS VSS sg13_lv_nmos w=1u l=0.13u
xo2p DIV divb VDDA VDDA sg13_lv_pmos w=2u l=0.2u

.ends bk_div
