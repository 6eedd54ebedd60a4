Design failures
===============

Each failure met while building the circuit, with its cause and the fix that stands.

Oscillator core
---------------

Kit resistor instanced as a primitive
   *Symptom:* ngspice stopped on the NBIAS filter resistor with "unknown parameter (vss)".
   *Cause:* the kit's rppd is a subcircuit with a bulk pin, so a line starting with ``r`` is
   read as a plain resistor.
   *Fix:* the instance starts with ``x``.

Carrier too high at the middle code
   *Symptom:* the first core ran at 445.7 MHz at code 7 at tt, 2.9% high.
   *Cause:* the core's own parasitics came out below the 0.4 pF per side allowed for. The
   followers later added about 215 fF per side.
   *Fix:* the fixed capacitor was set to 3.33 pF per side with the buffer in place, so tt trims
   at code 7.

Kick too strong, then too weak
   *Symptom:* an 8 um kick device pulled TP down by 0.52 V (the plan allows 0.4 V), and a 4 um
   one slowed the start to 15.8 ns.
   *Cause:* the kick charge, and with it the head start, scales with the device width.
   *Fix:* 6 um in two fingers, a 0.15 V to 0.37 V kick over the three corners.

Kick pulse too long at ss_cold
   *Symptom:* a 1.03 ns pulse at ss_cold, past the 1.0 ns aim.
   *Cause:* the RC delay adds to slow, cold gate delays.
   *Fix:* the delay rppd was shortened from 11 um to 9 um, giving 0.46 ns to 0.89 ns.

Kick device and off bank switches over their rating
   *Symptom:* at ff_hot the kick device and its dummy carried 1.85 V from drain to gate and
   source, and the off bank switches 1.8 V from their nodes to their gates.
   *Cause:* the coil tap at VDDA lifts TP and TN to about VDDA + 0.53 V. The kick drain sat on TP
   with its gate at VSS, and an off switch node, held at VDDA through its feed, rode up on the
   tank through the bit capacitor.
   *Fix:* the kick and its dummy each sit under a cascode with its gate on VDDA (10 um each, a
   0.16 V kick at ss_cold and 0.38 V at ff_hot). Off switch nodes are held at mid-supply from a
   2 x 400 kohm rhigh divider, passed to the feed by an NMOS, so they swing between about 0.2 V and
   1.1 V. The worst terminal-pair voltage is now that of an on switch while the kick pulls its
   node below ground, 1.46 V at ff_hot.

Stress of plain logic above the supply
   *Symptom:* the first stress figure at ff_hot found 1.40 V on the series PMOS of the kick's NOR
   and 1.35 V on the key inverters, more than the 1.32 V top of the supply.
   *Cause:* an off device of a static gate carries the whole supply, and every switching edge
   overshoots it by 30 to 80 mV through the gate-drain capacitance.
   *Fix:* none in the circuit. The stress row holds every thin-oxide device to the kit's own
   rating of 1.65 V gate to source (SG13G2 Process Specification, sections 2.1 and 2.2), at
   which the kit also characterises its standard cells.

NBIAS capacitors too large for one MIM device
   *Symptom:* the first drawing of the core failed DRC twice on rule MIM.g.
   *Cause:* each of the two 81.6 um square NBIAS capacitors held 6659 um2, and one MIM device may
   hold at most 5625 um2.
   *Fix:* four cap_cmim of 57.7 um square, the same 20 pF.

Carrier low on the extracted core
   *Symptom:* the extracted core ran at 427.8 MHz at code 7 at tt, 1.1% below the schematic, and
   ss_cold trimmed at code 2, with only two codes left below it.
   *Cause:* the drawn wiring adds about 70 fF to each tank side.
   *Fix:* the fixed capacitor was cut from 47.07 um to 46.36 um square (3.33 pF to 3.23 pF a
   side), so the extracted core trims at codes 7, 3 and 11 at tt, ss_cold and ff_hot.

Bank feeds above 2% of the tank resistance
   *Symptom:* an AC run of the bank alone at 433 MHz with every bit off gave a differential
   parallel resistance of 83.3, 106.5 and 57.5 kohm at tt, ss_cold and ff_hot with the fine bit
   (97.2, 121.3 and 68.4 kohm without it), so the feeds cost 2.0%, 1.5% and 2.8% of the coil's
   1.63 kohm, where the plan allows 2%.
   *Cause:* rhigh of 68 um reads 220, 321 and 138 kohm at the three corners, not 200 kohm, and an
   off bit's node follows the tank whatever its capacitor, so every bit costs the same.
   *Fix:* none. The loss is largest at code 0, which no corner trims to, and the burst output at
   ff_hot is 857 mV pp.

Loop skipped a run of the coil cases
   *Symptom:* a trial of the trim deck's coil loop never wrote the CODE 31 record of the 60 nH
   coil.
   *Cause:* ``continue`` in the inner ``foreach`` of ngspice's control language went on with the
   outer loop's next coil, so skipping CODE 0 on 60 nH (TUNE 0 of the main loop) skipped CODE 31
   as well.
   *Fix:* the run sits inside an ``if`` on the codes that are wanted.

Range short at the crossings
   *Symptom:* in the run of ``make crossings`` at 585baa0, CODE 0 on a 63 nH coil gave 433.32 MHz
   with ff devices at 1.32 V, 105 C and wcs passives, 0.07% above 433 MHz, and 435.12 MHz with ss
   devices at 1.08 V, 105 C and wcs passives (0.49%), against the range_high row's 0.6%; the
   sign-off corners all had 0.76% or more.
   *Cause:* the wcs capacitors with the fastest devices, not ss_cold, give the lowest top carrier,
   while the highest bottom carrier (CODE 31 on 57 nH) comes with ss devices and bcs passives at
   -40 C (427.93 MHz, 1.18% to spare). A shift of the range alone had a window of 0.53% to 0.58%.
   *Fix:* the four bank bits and the fine bit 2% larger in capacitance (23.28, 16.45, 11.61, 8.19
   and 5.78 um) and the fixed capacitor 45.32 um instead of 45.8 um, so that CODE 0 rose by about
   0.8% and CODE 31 by 0.3%. Trim runs on the redrawn core gave 0.92% to spare at the top (ff
   devices, wcs passives) and 0.87% at the bottom (ss devices, bcs passives, -40 C), 1.64% and
   1.43% at ss_cold and ff_hot.

Coil cases at half speed
   *Symptom:* in the trim bench at ff_hot, each of the five runs at CODE 0 and 31 on the three
   coils took 19 to 20 s, against 10 s for each of the 16 codes before them.
   *Cause:* ``reset``, which ``alterparam`` needs to set the coil, restores the deck's own options
   and drops the KLU solver chosen in the control block.
   *Fix:* the options are set again after each ``reset``.

Noise analysis saved nothing
   *Symptom:* "no data saved for Noise analysis" in the pnoise deck.
   *Cause:* a ``.save`` list also limits what ``.noise`` keeps, and after ``noise`` the current
   plot is the integrated one.
   *Fix:* saves are set per analysis in the control block, and the spectral plot is selected
   before it is written.

Sequencer and cosimulation
--------------------------

Wide cosimulation input port
   *Symptom:* KEY stayed low with a 34-bit input vector on the d_cosim wrapper.
   *Cause:* the Icarus shim packs each port into one 32-bit word, so CLK and EN wrapped round.
   *Fix:* the wrapper has two input ports, ``ctl[1:0]`` (CLK, EN) and ``pat[31:0]``, listed most
   significant bit first in one d_cosim input list.

Time reversal in the Icarus shim
   *Symptom:* five "time reversal" errors at a falling KEY voided the tx run.
   *Cause:* ngspice steps back by more than one Verilog tick after a KEY edge, and a 1 ps
   precision makes the tick 1 ps.
   *Fix:* a timescale of 1ns/1ns in the RTL. KEY edges are then placed to within 1 ns, which is
   small against a 500 ns slot.

tx record too short
   *Symptom:* the tx post step found 8 CLK rises where 9 are needed.
   *Cause:* the sixth slot ends at the ninth CLK rise after EN's first, not the eighth.
   *Fix:* the record runs to 4610 ns.

Slow logic power deck
   *Symptom:* 3.1 us of the 51-cell sequencer took 8 minutes.
   *Cause:* a 50 ps maximum step in the transient.
   *Fix:* a 1 ns step, whose window means agree with a 0.1 ns step within 0.4%.

Sparse random patterns in the sequencer testbench
   *Symptom:* the random patterns for seeds 1, 7 and 42 held only 5 to 7 ones in 32 bits
   (80010e00, 80076200 and 802c4400).
   *Cause:* the first draw of Icarus's ``$random`` from a small seed has few bits set.
   *Fix:* the testbench discards two draws for each seed and keys the third.

Buffer
------

Sink headroom with a minimum-length follower
   *Symptom:* 58 mV of sink drain margin at ss_cold with 0.30 V per tank side.
   *Cause:* the 0.13 um follower's higher threshold, with body effect, holds its source low.
   *Fix:* followers at L = 0.25 um and W = 160 um, which gives 128 mV of margin at ss_cold.

Sink switch drop
   *Symptom:* a 360 um series switch dropped 27 mV at the negative output peak, over the 15 mV
   the plan allows.
   *Cause:* the switch source sits on the sink drain, so its gate drive is only about 0.75 V.
   *Fix:* a 640 um switch, 14.5 mV at tt and 14.8 mV at ss_cold.

NBIAS step at key-on
   *Symptom:* NBIAS rose 7.9 mV at the key edge, and the tail mirror current rose 7% and took
   about 100 ns to settle.
   *Cause:* the sink drains jump from 0 to about 0.6 V and push about 0.15 pC into the NBIAS
   decoupling through the gate-drain overlap and channel charge.
   *Fix:* 120 fF of cap_cmim from the inverted key to NBIAS takes the same charge back out. The
   remaining step in the mirror is 1.2% at tt and 3.3% at ff_hot.
   The class-AB buffer's sink gates sit behind their bias rhigh from NBIAS, so the drains' step now
   lands on the gates and no longer on NBIAS, and the compensation capacitor was taken out. The
   tail step (burst ``tail_step_pct``, schematic buffer) is then -1.7%, 4.2% and 1.2% at tt,
   ss_cold and ff_hot.

Buffer clipping at the class-A ceiling
   *Symptom:* the class-A buffer's output sat at 656 mV pp at tt, against 2 x 4.5 mA x 74 ohm =
   666 mV, and the third harmonic of the differential output was -22.7, -22.2 and -23.3 dBc at tt,
   ss_cold and ff_hot.
   *Cause:* a follower only sources current, so the sinking side cut off at every negative peak.
   *Fix:* a class-AB follower. Each sink gate takes the opposite tank side through cap_cmim and
   its mean from NBIAS through rhigh, so the sink pulls harder on the half cycle that needs it.
   That rhigh (w 0.5 um, l 13.6 um) was taken as 20 kohm, but the kit's model reads 44 kohm at
   tt, 64 kohm at ss_cold and 28 kohm at ff_hot (see "Sink gates slow to recover").

Class-AB sink drive out of balance
   *Symptom:* with 2 mA sinks, 20 pF couplings and 0.94 pF cross capacitors, the output rose to
   1190 mV pp with h3 at -30.6 dBc and 8.8 mA in the buffer at tt. Sweeping the cross capacitor,
   the sink and the coupling capacitor in buffer-alone runs with an ideal 0.86 V tank drive (not
   kept in the project) gave h3 between -17 and -45 dBc. Too small a cross capacitor leaves the
   follower to cut off at the negative peak (-26 dBc with 0.1 pF), too large a one makes the
   sink pull the source below where the follower wants it (-20 dBc with 1.35 pF and 9.6 pF
   couplings), and smaller couplings put the load current out of phase with the sink's drive.
   *Cause:* the sink's added current must match the load's negative half wave, which sets the
   product of the sink's transconductance and the cross capacitor's division.
   *Fix:* 0.25 pF cross capacitors (13 um), 1.8 mA sinks (18 diode units), 120 um followers and
   the 20 pF couplings. On the schematic buffer and the extracted core, in the same kind of
   design runs at the corner's code of that time (7, 3 and 11), this gave h3 of -41.1, -36.5 and
   -43.6 dBc at tt, ss_cold and ff_hot with 5.8 mA in the buffer at tt. The trade-off is that the
   follower's current falls to about 0.07 mA over part of the cycle (burst ``follower_min_ma``).
   A 16 um cross capacitor doubled that floor (0.31 mA at tt, 0.32 mA at ss_cold, in the same kind
   of design run) but put h3 at -33.3 and -30.8 dBc and the buffer at 6.5 mA, so 13 um stands. A
   higher floor at the same h3 needs more sink current at rest, which the 8 mW aim does not leave.

Keying interlock without an operating point
   *Symptom:* the first keying logic, in which the sink switches waited on the drain switch gate
   and the drain switches on the sink switch gate, stopped the ss_cold burst with "Transient op
   failed" at a bank feed node of the core.
   *Cause:* the two interlocks form a latch, which the operating point's source stepping cannot
   resolve.
   *Fix:* only the sinks wait on the drains (keyon is the key and the drain gate's own inverse);
   the drain switches follow the key delayed by two 0.4 um inverters.

Ties closed before the drains opened
   *Symptom:* with every switch timed from a delay chain, the source ties closed 5 ps (tt) and
   53 ps (ss_cold) before the drain switches opened.
   *Cause:* the drain gate's three stages to its 1.2 pF load took as long as the extra delay
   given to the ties.
   *Fix:* the tie gate is the NOR of the key and the drain gate's inverse, so it closes only once
   the drain switches are off. At a falling key the drains then open 0.20 ns (tt), 0.24 ns
   (ss_cold) and 0.20 ns (ff_hot) after the sinks let go, and the ties close 0.17 ns, 0.27 ns and
   0.13 ns after that, at the gates' half-supply crossings. These times come from transient runs
   of the schematic buffer on the extracted core at each corner, made while designing and not
   kept in the project.

Sink in triode at its own peak at ss_cold
   *Symptom:* the class-AB sink's drain falls 56 mV below its saturation voltage at its peak
   current at ss_cold (burst ``sink_margin_mv``), against 34 mV above it at tt.
   *Cause:* the sink's gate rises with the opposite tank side, so its saturation voltage is
   highest exactly where the source is lowest.
   *Fix:* none. The follower still conducts there, so the output does not clip (h3 -36.7 dBc at
   ss_cold). A lower sink needs a wider follower, which loads the tank.

Sink gates slow to recover
   *Symptom:* at key-on both sink gates jumped 43 to 68 mV above NBIAS and took about 28 ns (tt)
   to recover. On the drawn buffer at ff_hot the buffer current 20 ns after the key was 11.7% above
   its steady value and the envelope overshot by 6.2% (burst ``buffer_step_pct`` and
   ``overshoot_pct``).
   *Cause:* the sink drains step from 0 to about 0.6 V through the gate-drain capacitance, and the
   gate recovers through its bias rhigh, which is 44 kohm at tt, 64 kohm at ss_cold and 28 kohm at
   ff_hot rather than the 20 kohm once assumed.
   *Fix:* an rhigh of l = 2 um (6.8, 9.8 and 4.3 kohm at tt, ss_cold and ff_hot). The gate is
   within 1.5 mV of NBIAS 20 ns after the key, the buffer current within 2.6%, and h3 over the
   whole bit stays at or under -37.5 dBc. The envelope still overshoots 1.7% to 2.8%, of which
   the tank itself gives 1.4% to 2.1%.

Output common-mode pulse at key-off
   *Symptom:* the output common mode, averaged over one carrier period, stepped 233 mV at tt,
   258 mV at ss_cold and 208 mV at ff_hot at a falling key (burst ``cm_step_mv``).
   *Cause:* between the sinks letting go and the drains opening only the followers conduct. The
   sources then see only their own capacitance and that of the outputs, because the coupling
   capacitors float in common mode, so they rose to 0.8 to 1.2 V, and nothing pulled them back
   for tens of nanoseconds.
   *Fix:* a 32 um clamp from each output to VSS, closed while the key is low, and the two drain
   delay stages at l = 0.13 um instead of 0.4 um, so the drains open 20 to 130 ps after the sinks
   instead of 0.18 to 0.29 ns. The step at a falling key is now 2 to 9 mV.

Output clamps keyed from the sinks
   *Symptom:* with the clamps driven from the inverse of the sink gate, the output common mode
   stepped 44 mV at the first rising key and 54 mV at the second at tt on the drawn buffer.
   *Cause:* the clamps were still closed while the followers alone conducted after the drains
   closed (0.3 to 0.4 ns at tt), so the followers' push charged the coupling capacitors by about
   27 mV, and that charge appeared on the outputs when the clamps opened, on top of the sources
   starting each burst about 16 mV under their level at rest.
   *Fix:* the clamps follow the key itself and open before the drains close. The followers then
   lift only the light common-mode node and cut off, and the steps at a rising key are 28 to 39 mV.
   A clamp gate taken from the tie gate was tried as well and left a 67 mV step at a falling key
   at ss_cold in a run of the schematic buffer, because the ties close about 0.6 ns after the
   drains open.

Hold below the burst's source level
   *Symptom:* hold sat 25, 36 and 56 mV below the burst's mean source level at tt, ss_cold and
   ff_hot after a long idle (burst ``hold_error_mv``), and 300 ns after a burst it sat 33 mV (tt)
   and 42 mV (ss_cold) above its level after an idle.
   *Cause:* the replica sets the level of a follower at rest, while the class-AB current swing
   lifts the follower's mean source by about 12 mV at tt and 27 mV at ss_cold. At ff_hot the
   leakage of the off sink switches pulls hold 43 mV down through the replica's 3 uA. After a
   burst the followers' push between the sinks and the drains (above) is left on the coupling
   capacitors, which the replica takes microseconds to remove.
   *Fix:* a 0.36 um replica follower instead of 0.3 um, and the shorter drain delay above. Hold is
   now 8.6, 20.0 and 37.5 mV below the burst's level after an idle and within 2.8, 9.5 and 16.9
   mV of it after a burst (tt, ss_cold, ff_hot). A wider replica narrows the gap at ss_cold and
   ff_hot but widens the common-mode step at a rising key at tt, where the margin is smallest. A
   replica that also carries the switch leakage was not tried.

Output common-mode step under mismatch
   *Symptom:* in three fixed-seed mismatch samples at tt the output common mode stepped 42 to
   54 mV at a rising key, against 38 mV without mismatch, and hold sat between 7 mV under and
   17 mV over the burst's mean source level.
   *Cause:* hold comes from a replica follower of 0.36 um by 0.25 um over a 0.3 um by 0.5 um
   sink, whose own threshold mismatch moves hold by tens of millivolts, and the step at a rising
   key follows hold almost one for one.
   *Fix:* a replica follower of 0.55 um by 0.5 um over a 0.6 um by 1 um sink, and the charge
   compensation of the sink gates below. In the buffer's design runs the step was
   27.9, 36.8 and 28.0 mV at tt, ss_cold and ff_hot, and 25.6 to 44.7 mV over ten mismatch
   samples at tt, where hold still moves by up to 25 mV. On the drawn buffer, in the clean-clone
   run at 585baa0, it was 40.9, 36.8 and 28.4 mV, and 27.1 to 48.4 mV over the ten samples, the
   step at tt being the second rising key's (see "Hold off the burst's source level"); at 83037ec,
   with the widened bank, 28.2, 37.1 and 28.9 mV, and 19.8 to 45.7 mV over the ten samples,
   where the worst is the first rising key's after an idle. Between the followers' push and the
   sinks' pull the step spans about 31 mV at tt and 44 mV at ss_cold, so no hold level suits
   every corner: a 0.45 um follower gave 23.6 mV at tt but 54.9 mV at ss_cold (hold 28 mV
   under), and a 0.6 um one 31.0 mV at ss_cold but 35.3 mV at tt (hold 15 mV over).

Sink pull at key-on
   *Symptom:* at a rising key the sources fell about 40 mV under hold within 2 ns of the sinks
   closing, and the output common mode with them (-42 mV at tt), although hold sat only 9 mV
   under the burst's level.
   *Cause:* the sink drains step from 0 to about 0.6 V as the sinks close and lift both sink
   gates by about 65 mV through the gate-drain capacitance (see "Sink gates slow to recover"),
   so the sinks pull harder than at rest until their gates recover.
   *Fix:* a 3.2 um cap_cmim from keyoff to each sink gate, beside its bias resistor. keyoff falls
   about 0.5 ns before the sinks close and takes about half of that charge back out. A 4.5 um
   capacitor took all of it out (the pull went from -42 to +4 mV at tt) but left the followers'
   push between the drains and the sinks closing, +41 mV, so half the charge is taken, and the
   push and the pull cancel in part. The capacitor adds to the gate's load and so lowers the
   class-AB drive, and with the wider clamps below h3 at ff_hot went from -37.7 to -36.4 dBc.

Antenna level with the buffer off
   *Symptom:* with the core keyed and the buffer off, the antenna carried -37.3 dBc of the sent
   carrier at tt (div ``antenna_off_dbc``), against at least 40 dB under it.
   *Cause:* each off follower passes its tank side to its held source through its gate
   capacitance. The source reaches its output through the 20 pF coupling, about 18 ohm at
   433 MHz, so that current flows into the 32 um clamp, about 40 ohm, and the output level
   scales with the clamp's resistance. The source ties do not help, because a transmission gate
   at about 0.6 V has hundreds of ohms.
   *Fix:* 256 um clamps (about 5 ohm), four 64 um fingers each in the gap between the capacitor
   blocks, with a 32 um by 64 um keyoff driver and the key input inverters four times as wide.
   128 um clamps gave -46.5, -46.8 and -44.6 dBc at tt, ss_cold and ff_hot, and 256 um -49.5 dBc
   at ff_hot in a design run.

Hold off the burst's source level
   *Symptom:* in the clean-clone run at 585baa0, hold sat 6.7 mV over, 7.9 mV under and 23.7 mV
   under the burst's mean source level after an idle at tt, ss_cold and ff_hot, and 21.0 mV over,
   14.5 mV over and 21.9 mV under it 280 ns after a burst (burst ``hold_error_mv`` 21.0, 14.5 and
   23.7 mV, against the aim of 10 mV). The output common-mode step at the second rising key at tt
   followed it, -40.9 mV against -27.8 mV at the first. In the run at 83037ec, with the bank
   widened and tt searched to code 7 instead of 6, hold after a burst was 0.4, 7.7 and 14.3 mV
   off at the three corners (``hold_error_mv`` 6.7, 7.9 and 23.7 mV), and over ten mismatch
   samples at tt, all at code 7, -3.1 to +8.0 mV after a burst but -3.1 to +26.0 mV after an idle.
   *Cause:* at key-off the ties close onto sources that the followers' push has lifted, and at
   585baa0 at tt hold jumped by about 24 mV (0.650 to 0.674 V). The replica pulls hold, both
   sources and the 20 pF couplings back with a few microamps, about 37 mV/us at tt, so hold was
   still 21 mV high when the key rose 300 ns later. How far it jumps changed with the code, which
   points to where the key falls in the carrier's cycle; this was not run apart. After an idle,
   hold is the replica's own level, and the spread over the mismatch samples is the replica's
   threshold mismatch against that of the followers. At ff_hot the off sink switches' leakage
   (below) sets hold rather than the replica, so it sits 14 to 24 mV under after a burst and after
   an idle alike.
   *Fix:* none that stands. A stiffer replica costs keyed-off current, which is over its aim at
   ff_hot already; the replica sizes tried are under "Output common-mode step under mismatch".
   The common-mode step that hold sets stays within its 50 mV row (at most 37.1 mV at the
   corners and 45.7 mV in the worst mismatch sample at 83037ec).

Keyed-off current at ff_hot
   *Symptom:* power at ff_hot, run outside CI at 585baa0 (``signoff sim signoff/beaconkeyer.toml
   power --corner ss_cold,ff_hot --samples 0``), read 16.1 uA after an idle and 16.5 uA after a
   burst, against the aim of 10 uA at every corner; the i_off row judges tt (8.04 uA), and
   ss_cold read 7.85 uA. The same run at 83037ec, with the widened bank, read 16.1 and 15.8 uA at
   ff_hot and 7.85 uA at ss_cold.
   *Cause:* an operating point at ff_hot of the schematic buffer on the extracted core, code 11,
   key low: the buffer draws 11.7 uA and the core 2.7 uA. The hold replica's sink, a mirror of
   NBIAS, takes 5.6 uA, and each off 640 um sink switch leaks 2.5 uA at 105 C, fed by hold
   through the ties and by the followers (1.2 uA each) through the off drain switches.
   *Fix:* none yet. A longer or stacked sink switch cuts the leakage but adds to its drop at the
   sink's peak current, where ss_cold's margin is already -17 to -21 mV, and a smaller replica sink
   slows hold further (above).

Keyed-off current after a burst follows the step
   *Symptom:* the power deck at ff_hot, run with different steps while the key is high, read the
   VDDA current over the 0 bit after the burst as 13.97 uA with 20 ps, 14.67 uA with 10 ps,
   14.94 uA with 5 ps and 14.95 uA with the step left to the truncation error (up to 1 ns), while
   the current after the idle read 14.67 uA in each and the keyed-on current moved by 0.3%. With
   20 ps it rises by 0.37 uA over the 0 bit, with 5 ps it falls by 0.15 uA, and with 10 ps it is
   flat at the idle level.
   *Cause:* not run apart. The step sets the carrier's phase error (burst ``f_mhz`` at ff_hot read
   433.54 MHz with 20 ps and 433.85 MHz with 10 ps, a third of a cycle over the 500 ns bit), and
   the state that the ties close onto at key-off depends on where in the cycle the key falls
   (see "Hold off the burst's source level"), so the reading after a burst is one sample of a
   figure that moves by about 7% at ff_hot with that phase. burst ``hold_error_mv`` at ff_hot read
   24.9 mV with 10 ps against 23.7 mV with 20 ps.
   *Fix:* none in the circuit. The power deck keeps the 20 ps step of the burst bench while the key
   is high, so its figures are those of earlier runs. A reading over several key-fall phases was
   not run. The i_off aim at ff_hot is missed either way, by the reading after the idle.

Divider
-------

Disabled current over the budget at ff_hot
   *Symptom:* the first bk_div drew 105 nA from VDDA at ff_hot with DIVEN low, against 50 nA.
   *Cause:* every static gate leaves one device off, and a short pmos leaks 8.2 nA/um at ff_hot
   (a 0.2 um one 2.1 nA/um). The output driver's 4 um pmos alone leaked 33 nA.
   *Fix:* logic at 0.3 um nmos and 0.6 um pmos of length 0.2 um, a 2 um output pmos, and the
   limiters' headers at length 0.2 um. 25 to 28 nA at ff_hot.

Tank load moved by the enable through the feedback resistor
   *Symptom:* with each limiter biased by a resistor from its output to its input, the tank load
   at ff_hot rose from 2.99 fF disabled to 3.96 fF enabled at code 15, against 1 fF allowed.
   *Cause:* the inverter's gain divides the 203 kohm of rhigh at the input, to about the
   reactance of the input node at 400 MHz, while a disabled input sees the whole resistor.
   Widening the limiters for gain made it 1.4 fF, and a longer resistor loaded the limiter
   output with its own capacitance, so that at ss_cold the first stage had a gain of about 1 at
   510 MHz.
   *Fix:* both inputs are biased through rhigh from a shorted replica inverter, which is held at
   VSS when disabled, so the input sees the same resistor in both states. The load moves by 0.52
   to 0.72 fF over the corners, and the divider toggles from 0.25 V a side at 250 to 700 MHz at
   ss_cold.

Limiter input below VSS against the pmos well
   *Symptom:* disabled, each limiter input rides the tank's swing about VSS, down to -0.26 V at
   tt, which put 1.46 V from the limiter pmos gate to its well on VDDA, and would reach about
   1.6 V at ff_hot.
   *Cause:* the input is held at VSS through its resistor while the tank keeps running.
   *Fix:* the limiter and replica pmos wells sit on the header node, which is held at VSS when
   disabled.

Latch nodes past the rails
   *Symptom:* the master latch node reached 1.556 V and -0.166 V at ff_hot, the divider's
   highest device stress.
   *Cause:* clock charge from the transmission gates' 0.2 um pmos lands on the latch nodes while
   both gates are switching.
   *Fix:* the transmission gates' pmos are 0.13 um long. 1.49 V in the stand-in deck and 1.51 V
   in the div bench at ff_hot.

Slow start from the disabled state
   *Symptom:* with the replica bias, DIV was right only 18 ns after DIVEN at ss_cold and code
   15, against a check that started 20 ns after DIVEN.
   *Cause:* each input charges from VSS to the trip point through 236 kohm with the coupling
   capacitor on it, and the limiter does not toggle until its input is within the swing.
   *Fix:* none in the circuit. The check starts 30 ns after DIVEN, and the calibration waits far
   longer after a code change.

Disabled current read with the tank running
   *Symptom:* the disabled current read 10.7 nA at tt 15 to 40 ns after DIVEN fell, -0.08 nA in
   a later run, and 1.5 nA once settled.
   *Cause:* the tank drives about 0.8 uA peak through the limiters into VDDA, which a window of
   part periods does not cancel, and an input takes about 40 ns to return to VSS through its
   resistor after DIVEN falls.
   *Fix:* the bench reads the divider disabled from the start, over whole carrier periods, and
   takes the larger of that and a reading before the key, with the tank quiet.

div bench held to a 10 ps step
   *Symptom:* the first div bench took 153 s of CPU at tt.
   *Cause:* ``tran 10p 225n`` with no step limit still caps the step at the 10 ps print step.
   *Fix:* ``tran 100p``, so the truncation error sets the step (about 25 ps while keyed). Edges
   are counted, not timed, and the loads moved by 0.02 fF. 77 to 113 s at the three corners.

Antenna level with the buffer off
   *Symptom:* with KEY high and BUFKEY low the antenna carries the carrier at -28.4 to -29.6 dBc
   of the sent level at every corner, against -40 dBc.
   *Cause:* the off followers still couple the tank to their sources, and the tied sources reach
   the antenna through the coupling capacitors. The level is the same with DIVEN high and low.
   *Fix:* in the buffer, wider output clamps (see "Antenna level with the buffer off" under
   Buffer). The clean-clone run at 585baa0 read -52.8, -52.7 and -50.1 dBc at tt, ss_cold and
   ff_hot.

Measurements
------------

Late and ringing bursts passed the tx decision
   *Symptom:* a synthetic record whose second burst reaches 90% only 150 ns after its slot edge,
   or whose burst rings 100 ns into the next 0, gave no bit error.
   *Cause:* each slot was decided from the median envelope of its middle half alone.
   *Fix:* a 1 must hold 90% of its burst's steady level from 40 ns after its slot edge to the end
   of the slot, and a 0 after a 1 must stay below 10% from 40 ns after the falling edge. tx also
   prints the worst start and stop over the pattern's bursts.

Stop time of a keyed buffer
   *Symptom:* the stop time could not be measured in 2 of 10 mismatch samples ("already below
   10% at the key edge").
   *Cause:* the keyed buffer silences the output within one envelope window (one carrier
   period), and the search began at the first envelope sample after the edge.
   *Fix:* the search starts at the last envelope sample before the edge and interpolates to the
   first one below 10%.

Figures read inside the core
   *Symptom:* burst read the tail current at the mirror device's own probe, and pnoise took the
   tail noise from a second bk_tail of its own. Both void once the core is extracted, because
   extraction flattens bk_osc and renumbers its devices.
   *Fix:* burst takes the tail current from the core's ground, supply and IREF pin currents, and
   pnoise refers the noise at the core's own tail net to a test current injected there.

Tail current read through the core's pins
   *Symptom:* with the tail current taken from the core's ground, supply and IREF pins, the
   largest two-period average after the key edge read 29% above the steady current at ff_hot.
   *Cause:* the kick's charge and the common-mode ring that it starts in the tank return through
   the same ground pin for about 10 ns.
   *Fix:* burst prints the tail step as the mean over whole carrier periods from 10 to 20 ns after
   the key edge, against the steady current, which is the settling that the plan asks for.

Tail overshoot read at the coil tap
   *Symptom:* the tail overshoot read 33% to 40% at the key edge, while the mirror device itself
   stepped about 1%.
   *Cause:* the coil tap current carries the tank's own start-up and the kick's charge as well as
   the tail current.
   *Fix:* the burst bench reads the tail current in the mirror device.

Envelope model
--------------

Kick restored unevenly from the key's derivative
   *Symptom:* with the kick term driven by the positive part of the smoothed key's derivative, a
   test deck at ngspice's default tolerances left the envelope at 0.41 V after the first rising
   edge and 0.31 V after the second, for a kick level of 0.30 V.
   *Cause:* the derivative inside the term is taken over the few coarse steps that span the
   edge, so how much of the gap closes depends on where the steps fall.
   *Fix:* the kick window is the difference between the smoothed key and a copy of it lagged by
   0.2 ns, a state of its own. The envelope reaches the kick level on every edge, at
   reltol 1e-4 and at the defaults alike.

Model late with a growth fit up to 90%
   *Symptom:* a logistic fitted over 30% to 90% of the tank's level, taken through the buffer's
   transfer, put the output's start at 10.0 ns at tt, where the core bench's own output reached
   90% in 8.85 ns, 13% late.
   *Cause:* the tank's growth is not exactly logistic, and the buffer saturates, so the output
   reaches 90% while the tank is only at 60% to 75% of its level.
   *Fix:* the fit spans 20% to 80% of the level, on the envelope of each half period.

Model late with the class-AB buffer
   *Symptom:* with the class-AB buffer the model started 12.14 ns after the key against 9.28 ns
   for the transistors at tt, a start error of 30.8%.
   *Cause:* the output of the class-AB buffer reaches 90% of its level while the tank is at 79%
   of its own (core bench at tt), and the logistic fitted to the tank's growth reaches 90% only
   at 12.2 ns.
   *Fix:* the growth and kick level are fitted to the output's envelope from the core bench, as
   fractions of its level, and the tank's level carries them. The start error at tt is 2.6%.

Model level read before the output settled
   *Symptom:* after the growth was fitted to the output, the model still started 15.8% late at
   ff_hot (8.49 ns against 7.33 ns) and 2.6% late at tt.
   *Cause:* the class-AB buffer's output starts about 6% above its steady level and settles over
   some 150 ns, and the core bench read its levels from 60 ns after the key edge, while the
   compare deck reads them from 150 ns.
   *Fix:* the core bench is keyed for 300 ns and reads its levels from 150 ns. One run each at
   ff_hot and tt gave 12.3% and 1.3%.

Too few small-signal pairs from a linear sweep
   *Symptom:* the transfer fit refused a synthetic buffer that saturates at 35 mV, for want of
   pairs below its knee.
   *Cause:* a linear sweep of the drive spends one sample in a hundred below such a knee.
   *Fix:* the drive sweeps geometrically from 1% to 125% of the tank level, and the gain is taken
   from the pairs whose output is below 30% of the largest.

Compare run no cheaper without its step limit
   *Symptom:* with the 50 ps step limit lifted, the model bench's compare deck (1 0 1, 1400 ns) at
   tt kept 29% fewer time points but took 96 s of CPU, against 92 s with the limit.
   *Cause:* on the carrier the truncation error control settles near 46 ps, and without the limit
   it rejected 30% of the steps it tried, each at the cost of its Newton iterations. The limit
   saved time only while the key was low, and ngspice keeps one limit for a whole run.
   *Fix:* the step_bound device (model/step_bound.va) holds the step to 50 ps through
   ``$bound_step`` while the key is high and leaves it free while the key is low.

Buffer fit off its grid after the range moved
   *Symptom:* with the bank's range lifted, the model bench at tt stopped with "the buffer's
   saturation lies outside the fitting grid". The searched code stayed 6, its carrier rose from
   431.85 to 434.93 MHz.
   *Cause:* the class-AB buffer barely bends over the sweep. Its fitted saturation level was
   already 1549.7 mV, 2.98 times the largest output, against a grid that ends at 3 times, and the
   new best fit lies at 3.4 times (1.80 V).
   *Fix:* the grid runs to 6 times the largest output. A buffer that is linear over the whole
   sweep still leaves the grid and fails.

Model early once the buffer's edges were mended
   *Symptom:* with the sink gate bias recovering within 20 ns and the outputs clamped while off,
   the model bench at ff_hot read start_err_pct 24.3%: the model reached 90% at 8.86 ns and the
   transistors at 11.67 ns. The core bench and the compare deck started alike (11.63 and 11.69 ns),
   so the fit, not the circuit, was off.
   *Cause:* the output now rises to about 70% within 5 ns behind the kick and the buffer's turn-on
   and then grows with the tank. A logistic fitted from 20% to 80% followed the fast part (tau_g
   2.84 ns) and missed the slow approach to 90%.
   *Fix:* the growth is fitted from 20% to 90%, where the start is read. On the same core record
   at ff_hot the fit gives tau_g 3.74 ns and a logistic that crosses 90% at 10.7 ns.

Bench run time
--------------

``make test`` must stay within 120 CPU minutes, the time-out of CI, because a CI machine may
have only two cores. Every row, corner, mismatch sample and planted fault is kept, and the
benches are made cheap as follows.

* burst, tx, core and model start their trim search at code 7. The code at 433 MHz is predicted
  from 1/f\ :sup:`2` rising linearly with the code, by 2.4% of its code-0 value a code while one
  code is simulated and through the two codes nearest 433 MHz after that. The pair of codes
  about the prediction is simulated until both codes that bracket 433 MHz, or an end code, are
  known, and the nearer of the two is taken, as the trim bench takes it. This needs two runs at
  tt and three at ss_cold and ff_hot, where the successive approximation needed four.
* The trim bench and the search read the carrier from 35 to 50 ns after a key edge at 2 ns, and
  stop at 50 ns. From 35 ns the carrier is within 0.01% of its value over 50 to 100 ns at all
  three corners. Their step limit stays at 10 ps where the carrier is read (see below).
* tx caps its step at 0.5 ns, so the 1.5 us before the first bit and the two 0 slots take few
  steps, and leaves the carrier's step to the truncation error at the trtol of the analog
  benches (``set xtrtol=7``). The cap is half the 1 ns tick of the Icarus shim, which must not be
  stepped back by a whole tick.
* The trim, search, tx, core and push decks use the KLU solver, which ran a search deck in 10.6 s
  where Sparse took 15.4 s, to the same carrier in every printed digit. pnoise keeps Sparse,
  because KLU breaks ``.noise``.
* burst keeps its deck, since its 20 ps limit holds the burst carrier (``f_mhz``) and the second
  harmonic.

The CPU times below are user plus system time under GNU time of one ``signoff sim CONFIG BENCH
--corner tt --samples 0 -j 1`` per bench, on an 8-core machine shared with other jobs, at commit
11eeb07 (before) and b5441ad (after). power, pnoise and rtl are unchanged and were run once, at
11eeb07, and flow once, at b5441ad. The estimate multiplies each by its runs in ``make test`` (a
planted fault reruns its row at that row's corners) and adds pytest (23 s), the DRC, LVS and
layout fault of bk_osc (17 s, at b5441ad) and the builds (4 s).

.. list-table::
   :header-rows: 1
   :widths: 12 40 12 12 12 12

   * - Bench
     - Runs in ``make test``
     - Before, s a run
     - After, s a run
     - Before, min
     - After, min
   * - burst
     - 16: three corners, 10 mismatch samples, coupling_cap_slip at three corners
     - 214
     - 114
     - 57.0
     - 30.5
   * - tx
     - 7: three corners, 4 mismatch samples
     - 567
     - 191
     - 66.2
     - 22.2
   * - trim
     - 3
     - 440
     - 159
     - 22.0
     - 7.9
   * - model
     - 6: three corners, sink_width_slip at three corners
     - 232
     - 145
     - 23.1
     - 14.5
   * - core
     - 3
     - 152
     - 46
     - 7.6
     - 2.3
   * - power
     - 2: tt, buffer_bias_unkeyed at tt
     - 179
     - 179
     - 6.0
     - 6.0
   * - push
     - 2: tt, ss_cold
     - 48
     - 44
     - 1.6
     - 1.5
   * - pnoise, rtl, flow
     - 1, 2 and 1
     - 24, 2, 62
     - 24, 2, 62
     - 1.5
     - 1.5
   * - Whole ``make test``
     -
     -
     -
     - 186
     - 87

After the change, the runs at ss_cold took up to a fifth longer than those at tt (burst 132 s,
tx 201 s, model 175 s, core 55 s), so the whole run is nearer 90 minutes. burst's own run, model's
block decks and power still use Sparse. If KLU gains there the 30% that it gains in the search
deck, their share falls by about 13 minutes; this was not run.

With the buffer drawn, three more changes followed. Magic writes every finger of a drawn device
as a device of its own, 578 in the buffer, and a 100 ns burst at tt with the buffer so extracted
took 120 s against 36 s with the same netlist after scripts/merge_fingers.py grouped the identical
fingers of each device into one instance with m. The kit's model multiplies the device by m and
scales its threshold and mobility mismatch with the total area, but not its dW and dL terms, so
a grouped device draws as much mismatch as its fingers or more (a 64-finger switch 0.72% against
0.13% over 40 seeds, in the review of the class-AB buffer): the mismatch rows stay pessimistic,
never optimistic. The two gave the same output level (445.5
mV), carrier (427.66 MHz), h3 (-45.7 dBc) and start (9.65 ns). burst, power and the model's block
and compare decks moved to KLU as well: burst at tt with Sparse gave every printed figure to the same digits as with KLU, in
147 s of CPU against 117 s. The planted
circuit faults moved into the macro netlist and now aim at power (two runs at tt) and model
(three), where they aimed at burst and model. The clean-clone run at 599e6d9 then took 87 CPU
minutes for the whole of ``.ci/run`` (17.6 minutes on 8 cores), and its repeat at 57f3aa3, with
only documents changed, 94 CPU minutes (18.5 minutes), with the same figures.

The figures below come from one run of each bench at each corner given, at 11eeb07 and at
b5441ad: burst, core and trim at tt, ss_cold and ff_hot, tx and model at tt and ss_cold, and push
at tt. The tolerance is that of the figure's use: 0.05% for a carrier, 0.05 points for a carrier
error or step, 1% for an output level, 0.5 ns for a start or stop, and exact equality for codes
and bit errors. Every other figure that burst, core, model and push print is equal in every
printed digit, except core's ``t_start_ns`` at ss_cold, which moved from 16.0542 to 16.0544 ns.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Figure
     - Corner
     - Before
     - After
     - Tolerance
   * - Searched code (burst, tx, core and model ``code``)
     - tt, ss_cold, ff_hot
     - 7, 3, 11
     - 7, 3, 11
     - equal
   * - Searched carrier (the same benches' ``f_code_mhz``)
     - tt
     - 432.855 MHz
     - 432.823 MHz
     - 0.05%
   * -
     - ss_cold
     - 434.790 MHz
     - 434.786 MHz
     - 0.05%
   * -
     - ff_hot
     - 433.843 MHz
     - 433.800 MHz
     - 0.05%
   * - trim ``code``
     - tt, ss_cold, ff_hot
     - 7, 3, 11
     - 7, 3, 11
     - equal
   * - trim ``f_err_pct``
     - tt
     - 0.0336%
     - 0.0410%
     - 0.05 points
   * -
     - ss_cold
     - 0.4135%
     - 0.4125%
     - 0.05 points
   * -
     - ff_hot
     - 0.1948%
     - 0.1848%
     - 0.05 points
   * - trim ``f_code0_mhz``, ``f_code15_mhz``
     - tt
     - 467.808, 400.528
     - 467.764, 400.509
     - 0.05%
   * -
     - ss_cold
     - 450.542, 383.683
     - 450.525, 383.665
     - 0.05%
   * -
     - ff_hot
     - 485.959, 418.558
     - 485.882, 418.524
     - 0.05%
   * - trim ``f_step_pct``
     - tt, ss_cold, ff_hot
     - 1.1872, 1.2269, 1.1416
     - 1.1878, 1.2264, 1.1424
     - 0.05 points
   * - tx ``bit_errors``
     - tt, ss_cold
     - 0, 0
     - 0, 0
     - equal
   * - tx ``vout_pp_mv``
     - tt
     - 655.99
     - 654.32
     - 1%
   * -
     - ss_cold
     - 591.05
     - 590.42
     - 1%
   * - tx ``t_start_ns``
     - tt
     - 10.67
     - 10.39
     - 0.5 ns
   * -
     - ss_cold
     - 12.87
     - 12.92
     - 0.5 ns
   * - tx ``t_stop_ns``
     - tt
     - 3.30
     - 3.56
     - 0.5 ns
   * -
     - ss_cold
     - 3.56
     - 3.45
     - 0.5 ns

tx was not run at ff_hot, model not at ff_hot, and push not at ss_cold, before or after. No
mismatch sample, planted fault or whole ``make test`` was run for these figures.

The calibration's analog parts added the div bench at three corners, its planted fault, two
more runs a corner in trim (CODE 0 and 31 on three coils) and bk_div's 49 devices in every deck
of bk_tx. A clean-clone ``.ci/run`` at 719c188, on 8 cores shared with other jobs, took 168 CPU
minutes for signoff/beaconkeyer.toml alone: about 41 minutes in burst, 38 in tx, 21 in trim, 10.5
in model, 7 in div, and 41 in the faults, of which 22 in key_load_slip, whose patch then missed
its row and so ran the model bench to its end at each corner. Three changes followed:

* bk_div, disabled, is left out of the burst, core, model core and pnoise decks. Its load of
  about 3 fF a side moves the carrier by well under 0.1%, and the decks of bk_tx (trim, push,
  power, tx, model compare and div) keep it. A quiet burst run at tt took 150 s of CPU without it
  against 176 s with it.
* burst holds its 20 ps step only where the carrier or an edge is read, from 10 ns before the
  first rising key to 50 ns after the falling one and from 20 ns before the second rising key,
  through a Verilog-A step bound (model/step_bound.va) driven by a window source, and caps the
  step at 1 ns between. At tt, the run with the window and one with the 20 ps cap throughout gave
  every printed figure in every digit. The three corners took 332 s of CPU together.
* key_load_slip's patch was mended so that the model's row catches it, and the model's compare
  deck drives BUFKEY from a kit buffer of its own. The clean-clone run below read the fault's
  start error as 21.9% at tt, 47.6% at ss_cold and 6.4% at ff_hot, its three corners taking
  515 s of wall time together.

The clean-clone ``.ci/run`` at 585baa0 then took 105 CPU minutes (6255 s user and 59 s system)
and 22.8 minutes on 8 cores, with two power runs outside CI on the same machine during its
faults. With the bank widened for the crossings, the one at 83037ec took 107 CPU minutes (6356 s
user and 62 s system) and 23.4 minutes, again with two power runs outside CI during its faults;
there the fault read 22.7%, 47.0% and 5.6%.

The repeat at b7ff43b, which changed only documents and a comment, gave the same figures but took
120.4 CPU minutes (7153 s user and 74 s system) and 27.1 minutes on another 8-core machine, at
the limit. Summed from the record times of each run, trim took 1078 s and the searches of burst,
tx and model (with key_load_slip's) 944 s, both at the 10 ps limit from the start of the run.
The step is now held to 10 ps only from 30 ns, 5 ns before the carrier's window, through the same
step bound as burst, and left to the truncation error up to 1 ns before that. The search deck at
tt and code 7 took 8.7 s of CPU against 13.9 s, and read 433.1457 MHz against 433.1430 MHz.
trim at its three corners took 637 s of CPU (``signoff sim ... trim --samples 0``) and moved no
carrier by more than 0.004% (ss_cold, CODE 31 with 63 nH, 371.932 to 371.917 MHz) and no
``f_err_pct`` by more than 0.0005 points, with the same codes. burst at its three corners printed
every figure in every digit as before, except ``f_code_mhz``, which moved by 0.001%.

The clean-clone run at 6b43323, with that change, took 124.6 CPU minutes (7395 s user and 82 s
system) and 26.5 minutes. Its figures were those of b7ff43b except trim's and the searched carriers,
which moved as above (trim ``f_step_pct`` at ss_cold 1.244 to 1.245%). The machine's time
for one run moves with other work on its host: tx took 222 s a run at b7ff43b and 308 s at
6b43323 with the same deck, and one tx deck at tt took 211 s alone and 273 s beside two other
runs. Two more benches were made cheaper:

* power_vdda held its 20 ps step over the whole 1030 ns, where mean currents over whole bits are
  read. It now holds 20 ps from 10 ns before the rising key to 50 ns after the falling one, as
  burst does, and leaves the step to the truncation error up to 1 ns in the 0 bit. At tt every
  figure is the same in every digit as in the clean-clone run at 6b43323 (``p_on_mw`` 7.4373 mW,
  ``i_off_ua`` 8.7057 uA), and at ss_cold and ff_hot in every digit that the README gives from
  the 20 ps deck at 83037ec (5.80 and 8.83 mW, 7.85 and 16.1 uA after the idle, 7.01 and 15.8 uA
  after the burst). The three corners took 391 s of CPU together. The deck runs three times in
  ``make test`` (power and the two faults that aim at it). The step cannot be left to the
  truncation error during the burst as well: the VDDA current after the burst follows the step
  held in it (see "Keyed-off current after a burst follows the step").
* push held 20 ps over its 100 ns, and its second and third runs lost the KLU solver at their
  ``reset``. With 20 ps from 45 ns, 5 ns before its window, and KLU set again after each reset,
  tt and ss_cold took 89 s of CPU together against 158 s, and ``push_pct`` read 0.00498% and
  0.0391% against 0.00488% and 0.0388%, with every carrier within 0.003 MHz.

The clean-clone run at 9e4b957, with these three changes, took 109 CPU minutes (6473 s user and
75 s system) and 24.3 minutes on 8 cores, and ended in SIGNOFF PASS for all three
configurations. Its figures are those of 6b43323 except push's, which moved as above, and
power's are those of 6b43323 and 83037ec.

Carrier read at a coarser step
   *Symptom:* the search's carrier at tt, code 7, over 50 to 100 ns, read 432.855 MHz with a
   10 ps step limit, 432.545 MHz with 20 ps, 431.349 MHz with 40 ps and 430.842 MHz with the
   step left to the truncation error.
   *Cause:* the phase error of the gear method grows with the square of the step.
   *Fix:* the search and the trim bench keep the 10 ps limit and stop earlier instead.

trtol option without effect in tx
   *Symptom:* ``option trtol=7`` in the tx control block left the run at 357 s, as without it,
   with the carrier stepped at 23 ps.
   *Cause:* when a run starts, ngspice lowers trtol to 1 in any deck with XSPICE devices ("Reducing
   trtol to 1 for xspice 'A' devices"), after the options are read.
   *Fix:* ``set xtrtol=7``, which that step obeys. The carrier is then stepped at about 46 ps.

tx start moved with the idle step
   *Symptom:* with the idle stretches stepped at up to 0.5 ns and the carrier at trtol 1, tx
   ``t_start_ns`` at tt read 10.17 ns against 10.67 ns, while the output after the key edge was
   the same to the millivolt.
   *Cause:* the key edge is placed by the Icarus shim's 1 ns tick, counted from the step at which
   the bridge sees the clock edge, which moved it 0.2 ns. The start is read from an envelope of
   one carrier period a window, whose samples move with the edge.
   *Fix:* none in the bench. tx start and stop hold to 0.5 ns, as above.
