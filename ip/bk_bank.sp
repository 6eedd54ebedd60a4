.subckt bk_bank VDDA VSS TP TN TUNE3 TUNE2 TUNE1 TUNE0

* junction areas from the model's own calculation (as=ad=0)

* fixed capacitance
* 3.33 pF a side centres 433 MHz on code 7 at tt with the buffer load
xfixp TP VSS cap_cmim w=47.07u l=47.07u
xfixn TN VSS cap_cmim w=47.07u l=47.07u

* switched bits
* off switch nodes sit at VDDA through 200 kohm of rhigh, because at VSS they would swing
* below ground and forward-bias the junctions
* the feeds cost under 2% of the tank resistance

* switch widths scale with the bit, and 48u keeps the MSB under 18 ohm at ss_cold
* drivers are minimum size because TUNE is static

* bit 3, 800 fF a side
xcap3p TP a3 cap_cmim w=23.04u l=23.04u
xcap3n TN b3 cap_cmim w=23.04u l=23.04u
xsw3 a3 g3 b3 VSS sg13_lv_nmos w=48u l=0.13u ng=8
xfeed3a feed3 a3 VSS rhigh w=0.5u l=68u
xfeed3b feed3 b3 VSS rhigh w=0.5u l=68u
xdrv3n feed3 TUNE3 VSS VSS sg13_lv_nmos w=1u l=0.13u
xdrv3p feed3 TUNE3 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xgate3n g3 feed3 VSS VSS sg13_lv_nmos w=1u l=0.13u
xgate3p g3 feed3 VDDA VDDA sg13_lv_pmos w=2u l=0.13u

* bit 2, 400 fF a side
xcap2p TP a2 cap_cmim w=16.28u l=16.28u
xcap2n TN b2 cap_cmim w=16.28u l=16.28u
xsw2 a2 g2 b2 VSS sg13_lv_nmos w=24u l=0.13u ng=4
xfeed2a feed2 a2 VSS rhigh w=0.5u l=68u
xfeed2b feed2 b2 VSS rhigh w=0.5u l=68u
xdrv2n feed2 TUNE2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xdrv2p feed2 TUNE2 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xgate2n g2 feed2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xgate2p g2 feed2 VDDA VDDA sg13_lv_pmos w=2u l=0.13u

* bit 1, 200 fF a side
xcap1p TP a1 cap_cmim w=11.49u l=11.49u
xcap1n TN b1 cap_cmim w=11.49u l=11.49u
xsw1 a1 g1 b1 VSS sg13_lv_nmos w=12u l=0.13u ng=2
xfeed1a feed1 a1 VSS rhigh w=0.5u l=68u
xfeed1b feed1 b1 VSS rhigh w=0.5u l=68u
xdrv1n feed1 TUNE1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xdrv1p feed1 TUNE1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xgate1n g1 feed1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xgate1p g1 feed1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u

* bit 0, 100 fF a side
xcap0p TP a0 cap_cmim w=8.11u l=8.11u
xcap0n TN b0 cap_cmim w=8.11u l=8.11u
xsw0 a0 g0 b0 VSS sg13_lv_nmos w=6u l=0.13u ng=1
xfeed0a feed0 a0 VSS rhigh w=0.5u l=68u
xfeed0b feed0 b0 VSS rhigh w=0.5u l=68u
xdrv0n feed0 TUNE0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xdrv0p feed0 TUNE0 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xgate0n g0 feed0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xgate0p g0 feed0 VDDA VDDA sg13_lv_pmos w=2u l=0.13u

.ends bk_bank
