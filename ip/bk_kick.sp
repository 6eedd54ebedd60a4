.subckt bk_kick VDDA VSS KEYD TP TN

* junction areas from the model's own calculation (as=ad=0)

* edge detector
* minimum-size logic, with the nor's series pmos at 4x to match its pull-down
xinvn keyb KEYD VSS VSS sg13_lv_nmos w=1u l=0.13u
xinvp keyb KEYD VDDA VDDA sg13_lv_pmos w=2u l=0.13u
* 4.71 / 5.13 / 4.31 kohm (tt / ss_cold / ff_hot) and 100 fF aim at a 0.6 ns pulse at tt
* poly and mim track the corners better than gate delays
xrdelay keyb slow VSS rppd w=0.5u l=9u
xcdelay slow VSS cap_cmim w=8.11u l=8.11u
xdeln late slow VSS VSS sg13_lv_nmos w=1u l=0.13u
xdelp late slow VDDA VDDA sg13_lv_pmos w=2u l=0.13u

* nor of keyb and late
xnora pulse keyb VSS VSS sg13_lv_nmos w=2u l=0.13u
xnorb pulse late VSS VSS sg13_lv_nmos w=2u l=0.13u
xnorc stack keyb VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=2
xnord pulse late stack VDDA sg13_lv_pmos w=8u l=0.13u ng=2

* kick device and its dummy, each under a cascode
* TP peaks near VDDA + 0.55 V, so the cascode gate on VDDA keeps every terminal pair of both
* devices under the supply. 10u each pulls TP down 0.17 V at ss_cold and about 0.38 V at ff_hot.
xcascode TP VDDA kickmid VSS sg13_lv_nmos w=10u l=0.13u ng=4
xkick kickmid pulse VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4
xdummycascode TN VDDA dummymid VSS sg13_lv_nmos w=10u l=0.13u ng=4
xdummy dummymid VSS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4

.ends bk_kick
