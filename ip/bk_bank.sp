.subckt bk_bank VDDA VSS TP TN TUNE3 TUNE2 TUNE1 TUNE0

* junction areas from the model's own calculation (as=ad=0)

* fixed capacitance
* 3.23 pF a side centres 433 MHz on code 7 at tt on the extracted core with the buffer load
xfixp TP VSS cap_cmim w=46.36u l=46.36u
xfixn TN VSS cap_cmim w=46.36u l=46.36u

* mid-supply for off switch nodes
* an off node swings about 0.45 V either way with the tank, so at VDDA it would put 1.8 V across
* the switch and at VSS it would forward-bias the junction. 2 x 400 kohm of rhigh draws 1.5 uA.
xmidhigh VDDA mid VSS rhigh w=0.5u l=136u
xmidlow mid VSS VSS rhigh w=0.5u l=136u

* switched bits
* switch nodes are fed through 200 kohm of rhigh, so the feeds cost under 2% of the tank resistance
* switch widths scale with the bit, and 48u keeps the MSB under 18 ohm at ss_cold
* the feed is pulled to VSS when on and passed from mid by an nmos when off
* logic is minimum size because TUNE is static

* bit 3, 800 fF a side
xcap3p TP a3 cap_cmim w=23.04u l=23.04u
xcap3n TN b3 cap_cmim w=23.04u l=23.04u
xsw3 a3 g3 b3 VSS sg13_lv_nmos w=48u l=0.13u ng=8
xfeed3a feed3 a3 VSS rhigh w=0.5u l=68u
xfeed3b feed3 b3 VSS rhigh w=0.5u l=68u
xinv3n off3 TUNE3 VSS VSS sg13_lv_nmos w=1u l=0.13u
xinv3p off3 TUNE3 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xgate3n g3 off3 VSS VSS sg13_lv_nmos w=1u l=0.13u
xgate3p g3 off3 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xpull3 feed3 g3 VSS VSS sg13_lv_nmos w=1u l=0.13u
xhold3 feed3 off3 mid VSS sg13_lv_nmos w=1u l=0.13u

* bit 2, 400 fF a side
xcap2p TP a2 cap_cmim w=16.28u l=16.28u
xcap2n TN b2 cap_cmim w=16.28u l=16.28u
xsw2 a2 g2 b2 VSS sg13_lv_nmos w=24u l=0.13u ng=4
xfeed2a feed2 a2 VSS rhigh w=0.5u l=68u
xfeed2b feed2 b2 VSS rhigh w=0.5u l=68u
xinv2n off2 TUNE2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xinv2p off2 TUNE2 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xgate2n g2 off2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xgate2p g2 off2 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xpull2 feed2 g2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xhold2 feed2 off2 mid VSS sg13_lv_nmos w=1u l=0.13u

* bit 1, 200 fF a side
xcap1p TP a1 cap_cmim w=11.49u l=11.49u
xcap1n TN b1 cap_cmim w=11.49u l=11.49u
xsw1 a1 g1 b1 VSS sg13_lv_nmos w=12u l=0.13u ng=2
xfeed1a feed1 a1 VSS rhigh w=0.5u l=68u
xfeed1b feed1 b1 VSS rhigh w=0.5u l=68u
xinv1n off1 TUNE1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xinv1p off1 TUNE1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xgate1n g1 off1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xgate1p g1 off1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xpull1 feed1 g1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xhold1 feed1 off1 mid VSS sg13_lv_nmos w=1u l=0.13u

* bit 0, 100 fF a side
xcap0p TP a0 cap_cmim w=8.11u l=8.11u
xcap0n TN b0 cap_cmim w=8.11u l=8.11u
xsw0 a0 g0 b0 VSS sg13_lv_nmos w=6u l=0.13u ng=1
xfeed0a feed0 a0 VSS rhigh w=0.5u l=68u
xfeed0b feed0 b0 VSS rhigh w=0.5u l=68u
xinv0n off0 TUNE0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xinv0p off0 TUNE0 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xgate0n g0 off0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xgate0p g0 off0 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xpull0 feed0 g0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xhold0 feed0 off0 mid VSS sg13_lv_nmos w=1u l=0.13u

.ends bk_bank
