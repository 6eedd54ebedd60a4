.subckt bk_buf VDDA VSS TP TN NBIAS KEYD OUTP OUTN

* junction areas from the model's own calculation (as=ad=0)

* key input
* sized for the keyoff driver behind it
xin1n keyn KEYD VSS VSS sg13_lv_nmos w=4u l=0.13u
xin1p keyn KEYD VDDA VDDA sg13_lv_pmos w=8u l=0.13u
xin2n key keyn VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
xin2p key keyn VDDA VDDA sg13_lv_pmos w=16u l=0.13u ng=2

* key delayed for the drains
* two short stages, so the drains open 20 to 130 ps after the sinks at key-off; in between only the
* followers conduct, and their push is left on the coupling capacitors and so on hold
xdelay1n delayn key VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdelay1p delayn key VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xdelay2n late delayn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdelay2p late delayn VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* sink switch gates: keyon = key and drains closed
* keyon falls with the key and rises only once keyb is low, so the sinks are the last on and the first off
xsnand1n sinknand key sinkstack VSS sg13_lv_nmos w=4u l=0.13u
xsnand2n sinkstack drainon VSS VSS sg13_lv_nmos w=4u l=0.13u
xsnand1p sinknand key VDDA VDDA sg13_lv_pmos w=4u l=0.13u
xsnand2p sinknand drainon VDDA VDDA sg13_lv_pmos w=4u l=0.13u
xsdrvn keyon sinknand VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6
xsdrvp keyon sinknand VDDA VDDA sg13_lv_pmos w=48u l=0.13u ng=12

* drain switch gates: keyb = not late key
* keyb rises 20 to 130 ps after keyon falls, so no sink pulls a source below ground at key-off
xdinv1n drainpre late VSS VSS sg13_lv_nmos w=1u l=0.13u
xdinv1p drainpre late VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xdinv2n drainor drainpre VSS VSS sg13_lv_nmos w=4u l=0.13u
xdinv2p drainor drainpre VDDA VDDA sg13_lv_pmos w=8u l=0.13u
xddrvn keyb drainor VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xddrvp keyb drainor VDDA VDDA sg13_lv_pmos w=32u l=0.13u ng=8
* skewed to switch high, so the sinks follow the drains sooner
xdsensen drainon keyb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdsensep drainon keyb VDDA VDDA sg13_lv_pmos w=6u l=0.13u

* tie gates: holdon = not key and drains open
xhnor1n holdon key VSS VSS sg13_lv_nmos w=1u l=0.13u
xhnor2n holdon drainon VSS VSS sg13_lv_nmos w=1u l=0.13u
xhnor1p holdstack key VDDA VDDA sg13_lv_pmos w=4u l=0.13u
xhnor2p holdon drainon holdstack VDDA sg13_lv_pmos w=4u l=0.13u
xhinvn holdoff holdon VSS VSS sg13_lv_nmos w=1u l=0.13u
xhinvp holdoff holdon VDDA VDDA sg13_lv_pmos w=2u l=0.13u

* drain switches
* 320u drops 30 to 50 mV over the corners at the follower's 6.3 mA positive peak
xdrainp drainp keyb VDDA VDDA sg13_lv_pmos w=320u l=0.13u ng=64
xdrainn drainn keyb VDDA VDDA sg13_lv_pmos w=320u l=0.13u ng=64

* followers
* class AB: each carries 1.8 mA at rest and the load's positive half wave; 120u keeps the source
* high enough at ss_cold's positive crest, where the body effect takes most of the headroom
xfollowp drainp TP sourcep VSS sg13_lv_nmos w=120u l=0.25u ng=24
xfollown drainn TN sourcen VSS sg13_lv_nmos w=120u l=0.25u ng=24

* sink switches
* keyed here, never at the sink gate, because the gate stays coupled to the ringing tank
* 640u drops about 20 mV at the sink's peak current, where the headroom is spent
xswitchp sourcep keyon sinkp VSS sg13_lv_nmos w=640u l=0.13u ng=128
xswitchn sourcen keyon sinkn VSS sg13_lv_nmos w=640u l=0.13u ng=128

* sinks
* 18 units of the 6u/0.25u reference diode for 1.8 mA at rest
* each gate takes the opposite tank side through 0.25 pF, so the sink pulls the load's negative
* half wave while the follower keeps conducting
* the bias rhigh reads 6.8 / 9.8 / 4.3 kohm at tt / ss_cold / ff_hot, so the step that the sink
* drain puts on the gate at key-on is gone within 20 ns (0.5 kohm of gate impedance at the carrier)
xsinkp sinkp gatep VSS VSS sg13_lv_nmos w=108u l=0.25u ng=36
xsinkn sinkn gaten VSS VSS sg13_lv_nmos w=108u l=0.25u ng=36
xcrossp TN gatep cap_cmim w=13u l=13u
xcrossn TP gaten cap_cmim w=13u l=13u
xbiasp NBIAS gatep VSS rhigh w=0.5u l=2u
xbiasn NBIAS gaten VSS rhigh w=0.5u l=2u
* charge compensation at key-on
* the sink drains step up as the sinks are keyed on and lift the gates by about 65 mV through the
* gate-drain capacitance, so the sinks pull the sources down for a few ns. keyoff falls half a ns
* earlier and takes about half of that charge back out; the rest of the pull offsets the followers'
* push before the sinks close, and the output common-mode step at tt falls from 42 to 24 mV
xcompp keyoff gatep cap_cmim w=3.2u l=3.2u
xcompn keyoff gaten cap_cmim w=3.2u l=3.2u

* source ties while keyed off
* the two sources are tied to hold, a follower with its gate at the tank's rest level, so every
* burst starts from equal sources at their operating level
* the output common-mode step at key-on follows hold one for one, so the replica is long for a
* small threshold mismatch; 0.55u/0.5u over 0.6u/1u puts hold 7 mV over, 8 mV under and 24 mV
* under the burst's mean source level after an idle at tt, ss_cold and ff_hot (the off sink
* switches leak at ff_hot)
xreplica VDDA VDDA hold VSS sg13_lv_nmos w=0.55u l=0.5u
xreplicasink hold NBIAS VSS VSS sg13_lv_nmos w=0.6u l=1u
xtiepn sourcep holdon hold VSS sg13_lv_nmos w=10u l=0.13u ng=2
xtiepp sourcep holdoff hold VDDA sg13_lv_pmos w=20u l=0.13u ng=4
xtienn sourcen holdon hold VSS sg13_lv_nmos w=10u l=0.13u ng=2
xtienp sourcen holdoff hold VDDA sg13_lv_pmos w=20u l=0.13u ng=4

* coupling, 20 pF a side
* four 57.7u devices, because one mim device may hold at most 5625 um2 (rule MIM.g)
xcoupp1 sourcep OUTP cap_cmim w=57.7u l=57.7u
xcoupp2 sourcep OUTP cap_cmim w=57.7u l=57.7u
xcoupp3 sourcep OUTP cap_cmim w=57.7u l=57.7u
xcoupp4 sourcep OUTP cap_cmim w=57.7u l=57.7u
xcoupn1 sourcen OUTN cap_cmim w=57.7u l=57.7u
xcoupn2 sourcen OUTN cap_cmim w=57.7u l=57.7u
xcoupn3 sourcen OUTN cap_cmim w=57.7u l=57.7u
xcoupn4 sourcen OUTN cap_cmim w=57.7u l=57.7u

* output clamps while the key is low
* the followers' push while the sinks are off and the drains still closed lands on the coupling
* capacitors instead of the outputs; the clamps open with the rising key, before the drains close,
* because a push left on the capacitors there becomes an output step when they open
* the off followers pass the tank to their sources through their gate capacitance, and the
* sources reach the outputs through the couplings; 256u (about 5 ohm) puts the antenna about 50 dB
* under the sent carrier with the buffer off
xoffn keyoff key VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8
xoffp keyoff key VDDA VDDA sg13_lv_pmos w=64u l=0.13u ng=8
xclampp OUTP keyoff VSS VSS sg13_lv_nmos w=256u l=0.13u ng=4
xclampn OUTN keyoff VSS VSS sg13_lv_nmos w=256u l=0.13u ng=4

* bleeds, 2.02 / 2.20 / 1.85 kohm (tt / ss_cold / ff_hot)
xbleedp OUTP VSS VSS rppd w=1u l=7.6u
xbleedn OUTN VSS VSS rppd w=1u l=7.6u

.ends bk_buf
