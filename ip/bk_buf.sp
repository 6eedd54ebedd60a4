.subckt bk_buf VDDA VSS TP TN NBIAS KEYD OUTP OUTN

* junction areas from the model's own calculation (as=ad=0)

* local key buffer
* keyb drives the two drain switches (1.2 pF), keyon the two sink switches (2.4 pF)
xinv1n key1 KEYD VSS VSS sg13_lv_nmos w=1u l=0.13u
xinv1p key1 KEYD VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xinv2n key2 key1 VSS VSS sg13_lv_nmos w=4u l=0.13u
xinv2p key2 key1 VDDA VDDA sg13_lv_pmos w=8u l=0.13u
xinv3n keyb key2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xinv3p keyb key2 VDDA VDDA sg13_lv_pmos w=32u l=0.13u ng=8
xinv4n keyon keyb VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6
xinv4p keyon keyb VDDA VDDA sg13_lv_pmos w=48u l=0.13u ng=12

* drain switches
* 320u keeps the drop near 60 mV at the 9 mA positive peak, well inside the follower's headroom
xdrainp drainp keyb VDDA VDDA sg13_lv_pmos w=320u l=0.13u ng=64
xdrainn drainn keyb VDDA VDDA sg13_lv_pmos w=320u l=0.13u ng=64

* followers
* 4.5 mA at gm/ID 8 (28 uA/um, fT 27 GHz); L 0.25u for its lower threshold than 0.13u, which keeps the
* source high enough for the sink at ss_cold, at about 215 fF of load on each tank side
xfollowp drainp TP sourcep VSS sg13_lv_nmos w=160u l=0.25u ng=32
xfollown drainn TN sourcen VSS sg13_lv_nmos w=160u l=0.25u ng=32

* sink switches
* the switch sits in the sink drain so the sink gates stay on NBIAS and need no recharge at a key edge
* 640u drops under 15 mV at the negative output peak, where the headroom is spent
xswitchp sourcep keyon sinkp VSS sg13_lv_nmos w=640u l=0.13u ng=128
xswitchn sourcen keyon sinkn VSS sg13_lv_nmos w=640u l=0.13u ng=128

* sinks
* 45 units of the 6u/0.25u reference diode for 4.5 mA, gm/ID 10 like the diode
xsinkp sinkp NBIAS VSS VSS sg13_lv_nmos w=270u l=0.25u ng=90
xsinkn sinkn NBIAS VSS VSS sg13_lv_nmos w=270u l=0.25u ng=90

* nbias charge compensation
* the sink drains jump from VSS to about 0.6 V at key-on and push 0.15 pC into NBIAS, a 7% tail
* current step. 120 fF from keyb pulls the same charge back out on the same edge.
xcompensate keyb NBIAS cap_cmim w=8.94u l=8.94u

* coupling, 20 pF a side
xcoupp sourcep OUTP cap_cmim w=115.5u l=115.5u
xcoupn sourcen OUTN cap_cmim w=115.5u l=115.5u

* bleeds, about 2 kohm
xbleedp OUTP VSS VSS rppd w=1u l=7.6u
xbleedn OUTN VSS VSS rppd w=1u l=7.6u

* estimated wire loads
* the outputs run to the pads and the sources to the coupling capacitors
xwoutp OUTP VSS cparasitic c=50f
xwoutn OUTN VSS cparasitic c=50f
xwsourcep sourcep VSS cparasitic c=20f
xwsourcen sourcen VSS cparasitic c=20f
xwkeyb keyb VSS cparasitic c=10f
xwkeyon keyon VSS cparasitic c=10f

.ends bk_buf
