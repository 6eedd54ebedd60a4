Design review
=============

The plan was reviewed before any design work, against the specification and the locked limits
only. Each finding below came with a failing case worked by hand. The plan was changed for every finding before the first circuit was written, and
each row names the bench and figure of this project that covers it. A second reading of the plan
against the specification added case S1.

Severity is one of: breaks a row (a limit of the specification would be missed), breaks a budget
(a plan number is wrong, with a risk to a row), or small.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A follower only sources current, so the antenna current is limited by the opposite sink.
       With 3 mA sinks the output is at most 2 x 3 mA x 74 ohm = 444 mV pp, and at ss_cold the
       sink enters triode at the negative output peak.
     - breaks a budget, risks vout_pp
     - Sinks of 4.5 mA (666 mV pp ceiling). The sink is keyed at its gate, so no series switch
       eats its headroom.
     - burst: ``vout_pp_mv`` and ``sink_margin_mv`` at every corner
   * - R2
     - Bank switch nodes driven straight from CMOS drivers leave off bits as lossy capacitors and
       forward-bias the driver's junction above the supply.
     - breaks Q and trim steps
     - Switch nodes fed through rhigh of at least 100 kohm, held at VDDA when off.
     - trim: ``f_step_pct``, ``f_code0_mhz`` and ``f_code15_mhz``; burst ``amp_tank_mv``
   * - R3
     - With a 72 fF LSB and cap_cmim moving 0.9x to 1.1x between corners, ff_hot needs a code
       beyond 15 and a 0.1 pF parasitic miss gives 1.2% error.
     - breaks carrier_trimmed
     - 100 fF LSB and 3.25 pF fixed per side, centred near code 7 at tt.
     - trim: ``f_err_pct``, ``code`` and the carrier at codes 0 and 15 at every corner
   * - R4
     - A 1 mA tail drives the pair into triode at its peaks. Amplitude, growth and ring-down were
       not derived from one tank resistance.
     - breaks the amplitude and start budgets
     - 0.8 mA tail, 0.7 V differential peak from (2/pi) I Rp, kick of 0.15 to 0.4 V.
     - burst: ``amp_tank_mv`` and ``t_start_ns`` at every corner
   * - R5
     - PAT[0] is keyed at the third CLK rise after EN, so a 3.5 us record ends before the sixth
       bit, and slots counted from EN read the pattern one or two slots late.
     - breaks the tx rows
     - Slots counted from the bench's own CLK rises (bit k from rise 3+k after EN), record to
       100 ns after the sixth slot.
     - tx: ``bit_errors``; the measurement test ``test_bits_counted_one_slot_late_differ``
   * - R6
     - The sequencer's kit transistors in the same RF transient as the oscillator take longer
       than the CI run allows.
     - breaks p_on and i_off by time-out
     - Separate VDDA and VDDD. The sequencer runs as kit cells in a deck of its own and a command
       bench sums the two supplies.
     - power: ``p_on_mw`` and ``i_off_ua``
   * - R7
     - After a 1 bit the followers recharge the coupling capacitors through the bleeds, which a
       keyed-off reading taken before any burst never sees.
     - risks i_off
     - Buffer keyed at both ends, and i_off read from 100 ns after a falling KEY to the next CLK
       rise over a 0 that follows a 1.
     - power: ``i_off_ua``; the planted fault ``buffer_bias_unkeyed``
   * - R8
     - A first-order envelope fitted on the burst it is compared with reproduces it by
       construction, while one fitted from small-signal constants misses the kicked start.
     - breaks the model row's meaning
     - Logistic envelope started at the kick level, fitted from block benches only.
     - model: the tank's kick level, ``tau_g_ns`` and ``tau_d_ns`` come from a core bench and the
       buffer's transfer from a buffer bench; ``start_err_pct`` compares the model with a
       separate bk_tx run keyed 1 0 1 at every corner. The planted fault ``sink_width_slip``
       fails ``model_pattern``.
   * - R9
     - A configuration of kind analog for bk_osc cannot include the models limits file, and one
       without locked limits of its own name judges unlocked rows.
     - breaks a rule
     - The locked limits supply bk_osc.limits.toml before layout starts.
     - signoff/bk_osc.toml includes the locked bk_osc.limits.toml; both configurations run in CI
   * - R10
     - Keying the mirror drains moves NBIAS at each edge, so the tail and sink currents overshoot
       and recover with a second time constant.
     - risks t_start
     - NBIAS decoupled with at least 13 times the gate capacitance it feeds, IREF 100 uA.
     - burst: ``tail_overshoot_pct``
   * - R11
     - bk_kick had no TN port, so its symmetry dummy could not be connected.
     - small
     - bk_kick ports VDDA VSS KEYD TP TN, dummy on TN with its gate held off.
     - LVS of the drawn bk_osc in signoff/bk_osc.toml
   * - R12
     - The phase-noise estimate left out tail-device noise.
     - risk to the stretch row only
     - The estimate includes tail noise.
     - pnoise: ``pn_1m_dbc`` (a Leeson estimate)
   * - S1
     - The event-free envelope model receives its kick level only once. After a 0 bit its state
       has decayed by some 70 time constants, so every later burst grows from almost nothing and
       starts far too late. A constant floor at the kick level would break the 10% stop limit.
     - breaks model_start and model_pattern
     - The model must restore the kick level at each rising key edge without events, and its
       start-up is compared on every burst of the pattern, not only the first.
     - model/bk_tx.va pulls the envelope up to the kick level for about 0.2 ns after every
       rising key edge, and adds nothing once it is above. model: ``start_err_pct`` is the worst
       over both bursts of 1 0 1, and ``pattern_errors`` keys all 32 bits through the sequencer.


Review of the first circuit
---------------------------

The first landed circuit, with every block first-cut on the schematic and every transistor row
met at three corners, was reviewed by reading every netlist, bench and post step and by re-running
burst, push and power with extra probes. The findings and what covers each are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - With the coil tap at VDDA, TP and TN reach 1.85 V at ff_hot. The kick device and its dummy
       (gate at VSS) and the off bank switches (nodes at VDDA, gate at VSS) then carry 1.83 to
       1.85 V on thin-oxide devices.
     - breaks the part's life
     - The kick and its dummy sit under cascodes with their gates on VDDA, and off switch nodes are
       held at mid-supply. Every thin-oxide device of the core and buffer is held to the kit's
       1.65 V rating.
     - burst: ``stress_v`` at every corner, held by the row ``device_stress``
   * - R14
     - burst read the tail current at a device probe inside bk_tail, and pnoise instantiated its
       own bk_tail, so both void once the core is extracted.
     - breaks vout_pp, t_start, t_stop and h2 at extraction
     - The tail current comes from the core's pin currents, and the tail noise from a test current
       at the core's own tail net.
     - burst ``tail_ma`` and ``tail_step_pct``, pnoise ``pn_1m_dbc``, both on the extracted core
   * - R15
     - tx decided each slot from the median of its middle half, so a burst 150 ns late or one that
       rings 100 ns into a 0 counted no error.
     - breaks tx_typical, tx_corners, tx_mismatch
     - A 1 must hold 90% of its burst's steady level from 40 ns after its slot edge to the slot's
       end, a 0 after a 1 must stay below 10% from 40 ns after the falling edge.
     - tx ``bit_errors``, ``t_start_ns`` and ``t_stop_ns``; the tests
       ``test_late_second_burst_is_counted`` and ``test_burst_ringing_into_the_next_zero_is_counted``
   * - R16
     - burst and tx run at code 7 at every corner, so ss_cold is judged at 415 MHz and ff_hot at
       451 MHz.
     - misstates margins
     - burst, tx, core and model first find the corner's own code by a four-bit
       successive-approximation search on the carrier, in their own circuit and mismatch sample.
     - burst, tx and core print ``code`` and ``f_code_mhz`` beside their figures at every corner
   * - R17
     - i_off averages VDDD over a window that holds no clock edge.
     - misstates i_off
     - VDDD (the sequencer's cells and the key buffer) is averaged over the whole clock period of
       the 0 bit, with both clock edges and the key's fall. VDDA keeps the window from 100 ns after
       the falling key, which leaves out the burst's own stop.
     - power: ``i_off_vddd_ua`` and ``i_off_ua``
   * - R18
     - pnoise runs the core without the buffer's load and starts it with an ideal current pulse.
     - breaks the loading rule
     - The core is loaded by bk_buf and the antenna. The key source is high at the operating
       point of .noise and rises at 2 ns in the transient, so the key edge and kick start the tank.
     - pnoise: ``pn_1m_dbc``, ``f0_mhz`` and ``amp_tank_mv``
   * - R19
     - The stop figure is set by the keyed buffer alone, while the tank itself takes 15.6 ns to
       fall to 10% at ff_hot.
     - thin margin on t_stop
     - burst prints the tank's own ring-down beside t_stop, and the model's decay constant is
       fitted to the tank's ring-down.
     - burst: ``t_ring_ns`` beside ``t_stop_ns`` at every corner
   * - R20
     - Code 0 at ss_cold is 451.4 MHz, so extraction may add only about 0.45 pF a side before
       ss_cold misses 1%.
     - risks carrier_trimmed after extraction
     - The fixed capacitor is re-centred on the extracted core so that every corner keeps at
       least two codes at each end.
     - trim on the extracted core, printing ``code``, ``f_code0_mhz`` and ``f_code15_mhz``

A third reading, of the drawn core, the model and the logic, found the core sound and three faults
in the buffer (R21 to R23). A reading of the plan for the frequency-locked calibration added C1,
which bears on the buffer's off state.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The output sat at the class-A ceiling (656 mV pp against 2 x 4.5 mA x 74 ohm = 666 mV at
       tt), so the sinking follower cut off at every negative peak. The third harmonic of the
       differential output was -22.7, -22.2 and -23.3 dBc at tt, ss_cold and ff_hot, and no row
       saw it, since the differential h2 cancels even orders.
     - breaks the spectrum, hides a clipping buffer
     - A class-AB follower. Each sink gate takes the opposite tank side through 0.25 pF of
       cap_cmim and its mean from NBIAS through rhigh (44, 64 and 28 kohm at tt, ss_cold and
       ff_hot, where 20 kohm was assumed; R24), so the sink current rises on
       the half cycle that needs it. 1.8 mA at rest a side instead of 4.5 mA.
     - burst: ``h3_dbc`` at every corner and in the ten mismatch samples (rows h3 and
       h3_mismatch), ``follower_min_ma``, and ``sink_margin_mv`` at the sink's own peak current
   * - R22
     - At a falling key the drain switches opened 0.12 ns (tt) to 0.19 ns (ss_cold) before the
       sinks let go, which pulled the sources to -0.11 V at ss_cold and left them unequal between
       bursts.
     - breaks the keying's cleanliness, stress margin
     - The sink switches wait on the drain switch gate at a rising key and fall with the key
       itself at a falling key, and the drain switches follow a key delayed by about 0.2 ns.
     - burst: ``forward_v`` and ``stress_v`` at every corner; the keying order at each corner in
       doc/failures.rst
   * - R23
     - Each 20 pF coupling capacitor was one 13,340 um2 device, against 5,625 um2 allowed by rule
       MIM.g, and the buffer was never checked by DRC.
     - breaks buildability
     - Four 57.7 um devices a side. bk_buf is drawn by layout/bk_buf.py and extracted, and loses
       its schematic wire loads.
     - signoff/bk_buf.toml: DRC, LVS and row buf_out; every row of signoff/beaconkeyer.toml on the
       extracted buffer
   * - C1
     - Keying in order does not equalise the sources: once the drains open, each coupling
       capacitor keeps the carrier voltage of that instant, up to 81 mV a side at tt in
       antiphase.
     - breaks the source-offset row
     - While keyed off, transmission gates tie both sources to a unit follower with its gate on
       VDDA, the tank's rest level, which closes only once the drain switches are open.
     - burst: ``source_offset_mv`` over the 50 ns before a second burst, row source_offset at
       every corner

A reading of the class-AB buffer as landed, with the key held on for 1 us, off for 0.5 us and on
again, found its steady state sound and its edges not (R24, R25). A reading of the calibration
plan against the built core found the bank's range and step short for the board's coil (C3).
Runs outside the benches, with a kit pad on each tank pin and with EN high from power-up, found two
conditions of use unstated (U1).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - At key-on both sink gates jumped 43 to 68 mV above NBIAS and recovered through their bias
       rhigh (44 kohm at tt), so the buffer current ran 16 to 30% high 5 ns after the key and the
       envelope overshot by 5.4 to 6.8%, settling over 150 to 200 ns. Every figure was read from
       150 ns after the key, and h3 over the first 150 ns was -35.9 dBc at ss_cold.
     - hides the worst part of every bit from h3, the sink margin and p_on
     - Bias rhigh of l = 2 um (6.8, 9.8 and 4.3 kohm at tt, ss_cold and ff_hot), so the gate
       settles within 20 ns; the gate's own impedance at the carrier is about 0.5 kohm.
     - burst: ``overshoot_pct`` and ``buffer_step_pct``; ``h3_dbc`` and ``sink_margin_mv`` over
       the whole bit from 20 ns after the key (rows h3 and h3_mismatch); power: ``p_on_mw`` from
       key edge to key edge. In the clean-clone run at 83037ec: overshoot 0.63 to 1.57%, buffer
       current within 0.98% of steady, h3 -36.1 dBc at worst (ff_hot).
   * - R25
     - The hold level sat 25 to 56 mV below the burst's mean source level and was dragged up by
       each burst, recovering over microseconds, so the off state after a burst was not the one
       after an idle. Between the drain and sink switches only the followers conducted and lifted
       both sources, a 224 to 403 mV common-mode pulse on OUTP and OUTN at every key edge. The
       source_offset row compared two nodes that the ties short.
     - the off state that a calibration counts in depends on history; a wideband pulse at every
       edge; i_off read low
     - The outputs are clamped to VSS by 256 um switches while the key is low, so the followers'
       push at a key edge lands on the coupling capacitors and the off followers' leak of the
       carrier is shorted; the drains open 41 to 108 ps after the sinks; a 3.2 um cap_cmim from
       the clamp drive to each sink gate takes back about half of the charge that the sink drains
       put on the gates at key-on; a longer hold replica (0.55u/0.5u over 0.6u/1u) for a smaller
       threshold mismatch. The benches start from the operating point with the key low, an idle
       of unbounded length, and read the after-burst state 300 ns after the key falls.
     - burst: ``cm_step_mv`` (rows cm_step and cm_step_mismatch) and ``hold_error_mv``; power:
       ``i_off_ua`` as the larger of after a burst and after the idle; div: ``antenna_off_dbc``
       (row antenna_off). In the clean-clone run at 83037ec: common-mode step 28.2 to 37.1 mV
       (45.7 mV in the worst of ten mismatch samples), antenna -50.1 dBc at worst; hold 6.7 and
       7.9 mV off the burst's level at tt and ss_cold, 23.7 mV at ff_hot and up to 26.0 mV in
       mismatch, over its 10 mV aim (doc/failures.rst, Hold off the burst's source level).
   * - C3
     - The largest four-bit step is 1.19 to 1.23%, so half a step, one count and the counted
       against sent residual add up to more than 1% after a calibration; and with the square-root
       law a 63 nH coil left ss_cold's highest carrier at 433.3 MHz and a 57 nH coil ff_hot's
       lowest at 425.1 MHz.
     - breaks the 1% after calibration on the board's coil
     - A fine bit CODE0 of half the LSB (50 fF a side), searched only by the calibration, and a
       fixed capacitor 0.08 pF smaller a side, which lifts the range by 0.9%; then, for the crossings
       of ff devices with wcs passives and ss devices with bcs passives, bits 2% larger and the
       fixed capacitor 0.07 pF smaller again, which widens the range by about 0.5%. TUNE[3:0] keeps
       the four upper bits with the fine bit off.
     - trim: the carrier at CODE 0 and 31 with 57, 60 and 63 nH coils, ``spare_high_pct`` and
       ``spare_low_pct`` (rows range_high and range_low), ``f_fine_step_pct``; ``f_err_pct``
       (row carrier_trimmed). At 83037ec: at least 1.64% to spare at the high end (ss_cold, 63
       nH) and 1.43% at the low end (ff_hot, 57 nH), fine step 0.40 to 0.43%; at the crossings
       of ``make crossings``, 0.87% or more (doc/crossings.rst).
   * - U1
     - Tank-pin capacitance beyond one kit pad can leave no code within 1% at ss_cold; EN high
       from power-up starts the pattern at an arbitrary bit.
     - small
     - Stated in the datasheet's TP, TN and EN rows.
     - no bench
