.subckt bk_tail VDDA VSS IREF KEY TAIL NBIAS KEYD

* junction areas from the model's own calculation (as=ad=0)

* reference diode
* 100 uA at gm/ID 10 (16 uA/um at L 0.25u)
* every NBIAS mirror is built from this 6u/0.25u unit
xdiode IREF IREF VSS VSS sg13_lv_nmos w=6u l=0.25u ng=2
* 1.10 / 1.19 / 1.00 kohm (tt / ss_cold / ff_hot) with the decoupling filters reference noise
* above about 4 MHz
xrbias IREF NBIAS VSS rppd w=1u l=4u

* nbias decoupling
* 20 pF is about 27x the gate load of the tail and two 45-unit buffer sinks (7.4 fF a unit)
* four 57.7u squares, because one mim device may hold at most 5625 um2 (rule MIM.g)
xcbias1 NBIAS VSS cap_cmim w=57.7u l=57.7u
xcbias2 NBIAS VSS cap_cmim w=57.7u l=57.7u
xcbias3 NBIAS VSS cap_cmim w=57.7u l=57.7u
xcbias4 NBIAS VSS cap_cmim w=57.7u l=57.7u

* tail mirror and key switch
* eight diode units for 0.8 mA
xmirror mid NBIAS VSS VSS sg13_lv_nmos w=48u l=0.25u ng=16
* the switch sits in the mirror drain, so the mirror gate stays biased while keyed off
* 40u leaves the mirror 0.1 V above vdsat at ss_cold
xswitch TAIL KEYD mid VSS sg13_lv_nmos w=40u l=0.13u ng=8

* key driver
* two stages at fan-out 4 into the tail switch, the kick and the buffer keying
xinv1n keyb KEY VSS VSS sg13_lv_nmos w=2u l=0.13u
xinv1p keyb KEY VDDA VDDA sg13_lv_pmos w=4u l=0.13u
xinv2n KEYD keyb VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
xinv2p KEYD keyb VDDA VDDA sg13_lv_pmos w=16u l=0.13u ng=4

.ends bk_tail
