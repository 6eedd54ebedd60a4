.subckt bk_bank VDDA VSS TP TN CODE4 CODE3 CODE2 CODE1 CODE0

* junction areas from the model's own calculation (as=ad=0)

* fixed capacitance
* about 3.08 pF a side, with the bits 2% above the binary 800 fF, so that the five-bit range holds
* 433 MHz with a 57 to 63 nH coil at the corners and the crossings, 0.87% or more to spare at each
* end: code 0 on 63 nH is lowest with ff devices and wcs passives, code 31 on 57 nH highest with ss
* devices and bcs passives
xfixp TP VSS cap_cmim w=45.32u l=45.32u
xfixn TN VSS cap_cmim w=45.32u l=45.32u

* mid-supply for off switch nodes
* an off node swings about 0.45 V either way with the tank, so at VDDA it would put 1.8 V across
* the switch and at VSS it would forward-bias the junction. 2 x 441 kohm of rhigh (641 at ss_cold,
* 276 at ff_hot) draws 1.4 uA at tt, 0.8 uA at ss_cold and 2.4 uA at ff_hot.
xmidhigh VDDA mid VSS rhigh w=0.5u l=136u
xmidlow mid VSS VSS rhigh w=0.5u l=136u

* switched bits
* switch nodes are fed through rhigh of 220 kohm at tt (321 kohm at ss_cold, 138 kohm at ff_hot), so
* with every bit off the feeds cost 2.0% of the coil's 1.63 kohm at tt, 1.5% at ss_cold and 2.8% at ff_hot
* switch widths scale with the bit, and 48u keeps the MSB under 18 ohm at ss_cold
* the feed is pulled to VSS when on and passed from mid by an nmos when off
* logic is minimum size because the code is static while the tank runs

* bit 4, 816 fF a side
xcap4p TP a4 cap_cmim w=23.28u l=23.28u
xcap4n TN b4 cap_cmim w=23.28u l=23.28u
xsw4 a4 g4 b4 VSS sg13_lv_nmos w=48u l=0.13u ng=8
xfeed4a feed4 a4 VSS rhigh w=0.5u l=68u
xfeed4b feed4 b4 VSS rhigh w=0.5u l=68u
xinv4n off4 CODE4 VSS VSS sg13_lv_nmos w=1u l=0.13u
xinv4p off4 CODE4 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xgate4n g4 off4 VSS VSS sg13_lv_nmos w=1u l=0.13u
xgate4p g4 off4 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xpull4 feed4 g4 VSS VSS sg13_lv_nmos w=1u l=0.13u
xhold4 feed4 off4 mid VSS sg13_lv_nmos w=1u l=0.13u

* bit 3, 408 fF a side
xcap3p TP a3 cap_cmim w=16.45u l=16.45u
xcap3n TN b3 cap_cmim w=16.45u l=16.45u
xsw3 a3 g3 b3 VSS sg13_lv_nmos w=24u l=0.13u ng=4
xfeed3a feed3 a3 VSS rhigh w=0.5u l=68u
xfeed3b feed3 b3 VSS rhigh w=0.5u l=68u
xinv3n off3 CODE3 VSS VSS sg13_lv_nmos w=1u l=0.13u
xinv3p off3 CODE3 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xgate3n g3 off3 VSS VSS sg13_lv_nmos w=1u l=0.13u
xgate3p g3 off3 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xpull3 feed3 g3 VSS VSS sg13_lv_nmos w=1u l=0.13u
xhold3 feed3 off3 mid VSS sg13_lv_nmos w=1u l=0.13u

* bit 2, 203 fF a side
xcap2p TP a2 cap_cmim w=11.61u l=11.61u
xcap2n TN b2 cap_cmim w=11.61u l=11.61u
xsw2 a2 g2 b2 VSS sg13_lv_nmos w=12u l=0.13u ng=2
xfeed2a feed2 a2 VSS rhigh w=0.5u l=68u
xfeed2b feed2 b2 VSS rhigh w=0.5u l=68u
xinv2n off2 CODE2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xinv2p off2 CODE2 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xgate2n g2 off2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xgate2p g2 off2 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xpull2 feed2 g2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xhold2 feed2 off2 mid VSS sg13_lv_nmos w=1u l=0.13u

* bit 1, 101 fF a side
xcap1p TP a1 cap_cmim w=8.19u l=8.19u
xcap1n TN b1 cap_cmim w=8.19u l=8.19u
xsw1 a1 g1 b1 VSS sg13_lv_nmos w=6u l=0.13u ng=1
xfeed1a feed1 a1 VSS rhigh w=0.5u l=68u
xfeed1b feed1 b1 VSS rhigh w=0.5u l=68u
xinv1n off1 CODE1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xinv1p off1 CODE1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xgate1n g1 off1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xgate1p g1 off1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xpull1 feed1 g1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xhold1 feed1 off1 mid VSS sg13_lv_nmos w=1u l=0.13u

* bit 0, 50 fF a side, the fine bit that only the calibration sets
* half the lsb, so the five-bit code steps by about 0.6%, and a switch of half the lsb's width, so
* its on-resistance times capacitance and its off-state share match the other bits. An off bit's node
* follows the tank whatever its capacitor, so its feeds cost as much as a large bit's.
xcap0p TP a0 cap_cmim w=5.78u l=5.78u
xcap0n TN b0 cap_cmim w=5.78u l=5.78u
xsw0 a0 g0 b0 VSS sg13_lv_nmos w=3u l=0.13u ng=1
xfeed0a feed0 a0 VSS rhigh w=0.5u l=68u
xfeed0b feed0 b0 VSS rhigh w=0.5u l=68u
xinv0n off0 CODE0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xinv0p off0 CODE0 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xgate0n g0 off0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xgate0p g0 off0 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xpull0 feed0 g0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xhold0 feed0 off0 mid VSS sg13_lv_nmos w=1u l=0.13u

.ends bk_bank
