beaconkeyer datasheet
=====================

beaconkeyer is a 433 MHz on-off-keyed transmitter macro for IHP SG13G2 at 1.2 V. A pattern
sequencer reads a static 32-bit beacon pattern at a 2 Mb/s bit clock and keys a cross-coupled
NMOS LC oscillator, which runs for a 1 and is silent for a 0. A keyed source-follower buffer drives
a 74 ohm antenna through cap_cmim coupling capacitors. A short kick on each rising key edge starts
every burst from a known amplitude, and a 4-bit switched capacitor bank trims the carrier to
within 1% of 433 MHz at every corner. For a frequency-locked calibration of the code, whose logic
is not built yet, the bank has a fifth, fine bit and a range for a coil within 5% of 60 nH, the
buffer has its own key, and a divider gives the carrier halved as a logic clock.

The macro has two parts. bk_tx is the analog transmitter on VDDA: the drawn oscillator core
bk_osc (tail, pair, kick and trim bank), the keyed buffer bk_buf, the divider bk_div (schematic)
and the off-core coil. bk_seq is the synthesisable sequencer on VDDD, built from the kit's
standard cells.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 64

   * - Pin
     - Direction
     - Block
     - Function
   * - VDDA
     - supply
     - bk_tx
     - Analog supply, 1.08 to 1.32 V. The coil's centre tap is tied to it.
   * - VDDD
     - supply
     - bk_seq
     - Logic supply for the sequencer, same range as VDDA.
   * - VSS
     - ground
     - both
     - Common ground and substrate.
   * - IREF
     - input
     - bk_tx
     - Reference current, 100 uA into the pin, from a source of at least 1 Mohm.
   * - CLK
     - input
     - bk_seq
     - Bit clock, 2 MHz.
   * - EN
     - input
     - bk_seq
     - Enable. Low clears the sequencer at once and keys the transmitter off. High is released
       through a two-flop synchroniser. Hold EN low until the supplies are up. The sequencer has
       no other reset, so with EN high from power-up the pattern starts at an arbitrary bit.
   * - PAT[31:0]
     - input
     - bk_seq
     - Beacon pattern, static while EN is high. PAT[0] is sent first and the pattern repeats.
   * - TUNE[3:0]
     - input
     - bk_tx
     - Carrier trim code, static, on CODE[4:1] of bk_tx with CODE[0] low. A higher code adds tank
       capacitance and lowers the carrier.
   * - OUTP, OUTN
     - output
     - bk_tx
     - Differential output into a 74 ohm antenna, AC-coupled through 20 pF on each side.
   * - TP, TN
     - analog
     - bk_tx
     - Tank nodes of bk_osc, to the off-core 60 nH centre-tapped coil (Q of 10 at 433 MHz),
       whose tap goes to VDDA. bk_tx holds a lumped model of the coil for simulation. Each tank
       pin may carry one kit analog pad (sg13g2_IOPadAnalog) beyond the macro. More capacitance
       there can leave no code within 1% of 433 MHz at ss_cold.

KEY runs from bk_seq to bk_tx inside the macro. bk_tx has four more pins inside the macro, for
the frequency-locked calibration whose logic is not built yet. Until it is, BUFKEY is tied to KEY,
CODE[4:1] carry TUNE[3:0], and CODE[0] and DIVEN are held low.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin of bk_tx
     - Direction
     - Function
   * - BUFKEY
     - input
     - Keys the buffer alone, through its own key driver and in the same order as KEY. With KEY
       high and BUFKEY low the core runs and the antenna stays at least 40 dB below the carrier.
   * - CODE[4:0]
     - input
     - Five-bit bank code. CODE[4:1] are the four binary bits that TUNE[3:0] drives (816, 408, 203
       and 101 fF a side) and CODE[0] is a fine bit of 50 fF a side, half the LSB, used only by
       the calibration.
   * - DIVEN
     - input
     - Enables bk_div. Low, it draws under 50 nA and holds DIV low.
   * - DIV
     - output
     - The carrier divided by two, rail to rail on VDDA, for the calibration's counter.

With EN rising between CLK rises e0 and e1, the
synchroniser is through at e2 and bit k of the pattern is keyed from CLK rise e(3+k) to e(4+k).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - VDDA, VDDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 105 C
   * - IREF
     -
     - 100 uA
     -
   * - CLK frequency
     -
     - 2 MHz
     -
   * - Antenna, differential
     -
     - 74 ohm
     -
   * - Coil, centre-tapped, off core
     -
     - 2 x 30 nH, Q 10
     -

The corners judged are tt (tt devices, 1.2 V, 27 C), ss_cold (ss devices, 1.08 V, -40 C,
resistors, capacitors and bipolars at their wcs corner) and ff_hot (ff devices, 1.32 V, 105 C,
passives at bcs).

Results
-------

Every figure below comes from one run of ``.ci/run`` (``make test``) on a clean clone with an
empty HOME at commit 9e4b957, in 24.3 minutes on 8 cores and 109 CPU minutes; it ended in SIGNOFF
PASS for all three configurations. The figures marked "outside CI" come from one run of
``signoff sim signoff/beaconkeyer.toml power --corner ss_cold,ff_hot --samples 0`` at 83037ec,
repeated with the benches of 9e4b957 with the same figures, because the power rows judge tt only. The source column says what was simulated.
"Extracted" means that bk_osc and bk_buf are both simulated as extracted from their layouts
(capacitance only), while the coil model, the divider, the key buffer and the sequencer are
schematic transistors with estimated wire loads. The sign-off tool labels those rows "met on the
schematic" because part of the circuit stays schematic. burst, tx, core and model run at the code
that their own search finds at each corner (7, 3 and 11; core's own deck, which leaves out the
disabled divider, finds 8, 4 and 12), and push runs at code 7 as its row asks for a fixed code. A limit marked
"own row" is the project's own; an "aim" is a target without a row.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure (bench and figure name)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Carrier error after trim, four bits, 60 nH (trim ``f_err_pct``)
     - at most 1%
     - 0.10% (code 7)
     - 0.45% (code 3)
     - 0.06% (code 11)
     - extracted
   * - Carrier at TUNE 0 and 15, 60 nH (trim)
     -
     - 468.3, 399.6 MHz
     - 451.1, 382.9 MHz
     - 486.6, 417.7 MHz
     - extracted
   * - Largest four-bit step, fine step (trim ``f_step_pct``, ``f_fine_step_pct``)
     -
     - 1.20%, 0.42%
     - 1.25%, 0.44%
     - 1.16%, 0.40%
     - extracted
   * - Carrier at CODE 0 and 31 with 57 nH (trim)
     -
     - 480.6, 408.4 MHz
     - 462.9, 391.3 MHz
     - 499.4, 426.9 MHz
     - extracted
   * - Carrier at CODE 0 and 31 with 60 nH (trim)
     -
     - 468.3, 398.0 MHz
     - 451.1, 381.2 MHz
     - 486.6, 416.0 MHz
     - extracted
   * - Carrier at CODE 0 and 31 with 63 nH (trim)
     -
     - 456.9, 388.2 MHz
     - 440.1, 371.9 MHz
     - 474.8, 405.8 MHz
     - extracted
   * - CODE 0 above 433 MHz, worst coil (trim ``spare_high_pct``)
     - at least 0.6% (own row)
     - 5.52%
     - 1.64%
     - 9.65%
     - extracted
   * - 433 MHz above CODE 31, worst coil (trim ``spare_low_pct``)
     - at least 0.6% (own row)
     - 6.02%
     - 10.66%
     - 1.43%
     - extracted
   * - Code and carrier found by the search (burst code, ``f_code_mhz``)
     -
     - 7, 433.1 MHz
     - 3, 435.6 MHz
     - 11, 433.8 MHz
     - extracted
   * - Carrier in the burst run (burst ``f_mhz``)
     -
     - 432.9 MHz
     - 435.3 MHz
     - 433.5 MHz
     - extracted
   * - Differential output (burst ``vout_pp_mv``)
     - at least 300 mV pp
     - 843
     - 796
     - 821
     - extracted
   * - Third harmonic over the whole bit from 20 ns after the key (burst ``h3_dbc``)
     - at most -30 dBc (own row)
     - -43.5 dBc
     - -40.8 dBc
     - -36.1 dBc
     - extracted
   * - Third harmonic, 10 mismatch samples (burst ``h3_dbc``)
     - at most -30 dBc (own row)
     - worst -42.4 dBc
     -
     -
     - extracted
   * - Second harmonic, 10 mismatch samples (burst ``h2_dbc``)
     - at most -30 dBc
     - worst -48.5 dBc
     -
     -
     - extracted
   * - Key rise to 90% (burst ``t_start_ns``)
     - at most 40 ns
     - 11.6
     - 14.4
     - 12.1
     - extracted
   * - Key fall to below 10% (burst ``t_stop_ns``)
     - at most 40 ns
     - 1.5
     - 2.7
     - 2.7
     - extracted
   * - Tank ring-down to 10% (burst ``t_ring_ns``)
     -
     - 16.0
     - 15.7
     - 15.6
     - extracted
   * - Largest envelope after key-on over its steady value (burst ``overshoot_pct``)
     - aim at most 2%
     - 1.18%
     - 0.63%
     - 1.57%
     - extracted
   * - Buffer current 20 ns after the key against steady (burst ``buffer_step_pct``)
     - aim within 5%
     - 0.22%
     - -0.98%
     - 0.85%
     - extracted
   * - Output common-mode step within 20 ns of a key edge (burst ``cm_step_mv``)
     - at most 50 mV (own row)
     - 28.2
     - 37.1
     - 28.9
     - extracted
   * - Output common-mode step, 10 mismatch samples (burst ``cm_step_mv``)
     - at most 50 mV (own row)
     - 19.8 to 45.7
     -
     -
     - extracted
   * - Hold against the burst's mean source level, worse of after a burst and after an idle (burst ``hold_error_mv``)
     - aim at most 10 mV, missed at ff_hot
     - 6.7
     - 7.9
     - 23.7
     - extracted
   * - Follower sources' largest difference before a second burst (burst ``source_offset_mv``)
     - at most 20 mV (own row)
     - 0.002 mV
     - 1.02 mV
     - 0.002 mV
     - extracted
   * - Follower's least current over the cycle (burst ``follower_min_ma``)
     -
     - 0.094 mA
     - 0.068 mA
     - 0.102 mA
     - extracted
   * - Sink drain margin at the sink's own peak current, whole bit (burst ``sink_margin_mv``)
     -
     - 93 mV
     - -21 mV
     - 234 mV
     - extracted
   * - Tank start, key rise to 90% (core ``t_start_ns``, signoff/bk_osc.toml)
     - at most 40 ns
     - 13.7
     - 15.3
     - 12.9
     - extracted core, schematic buffer
   * - Buffer alone, 0.7 V peak differential drive (buf ``vout_pp_mv``, signoff/bk_buf.toml)
     - at least 300 mV pp
     - 707
     - 741
     - 638
     - extracted buffer
   * - Differential tank amplitude, peak (burst ``amp_tank_mv``)
     -
     - 838 mV
     - 755 mV
     - 916 mV
     - extracted
   * - Tail current (burst ``tail_ma``) and its step 10 to 20 ns after the key edge (``tail_step_pct``)
     -
     - 0.81 mA, -2.5%
     - 0.71 mA, 3.7%
     - 0.91 mA, 2.6%
     - extracted
   * - Worst gate-source, gate-drain or drain-source voltage of a thin-oxide device (burst ``stress_v``)
     - at most 1.65 V (own row)
     - 1.32 V
     - 1.21 V
     - 1.47 V
     - extracted
   * - Worst drain or source junction to bulk, and gate to bulk (burst ``junction_v``, ``gate_bulk_v``)
     -
     - 1.62, 1.62 V
     - 1.46, 1.46 V
     - 1.78, 1.78 V
     - extracted
   * - Worst forward bias of a drain or source junction (burst ``forward_v``)
     -
     - 0.21 V
     - 0.20 V
     - 0.18 V
     - extracted
   * - Pushing over 1.08 to 1.32 V at code 7 (push ``push_pct``)
     - at most 1%
     - 0.005%
     - 0.039%
     - not a row
     - extracted
   * - Power keyed on, key edge to key edge of an isolated 1 (power ``p_on_mw``)
     - at most 16 mW
     - 7.44 mW
     - 5.80 mW, outside CI
     - 8.83 mW, outside CI
     - extracted
   * - Efficiency: antenna power at the burst's output over the power keyed on
     -
     - 16.2% (1.20 of 7.44 mW)
     -
     -
     - extracted
   * - Current keyed off, worse of after a burst and after an idle (power ``i_off_ua``)
     - at most 10 uA (aim at every corner)
     - 8.71 uA
     - 7.85 uA, outside CI
     - 16.1 uA, outside CI, aim missed
     - extracted
   * - Current keyed off after an idle and after a burst (power ``i_off_idle_ua``, ``i_off_burst_ua``)
     -
     - 8.04, 8.71 uA
     - 7.85, 7.01 uA, outside CI
     - 16.1, 15.8 uA, outside CI
     - extracted
   * - Divider: missed or extra DIV rises at CODE 0 and 31 (div ``div_missed``)
     - 0 (own row)
     - 0
     - 0
     - 0
     - extracted core and buffer, schematic divider
   * - Divider current enabled, disabled (div ``div_on_ma``, ``div_off_na``)
     - at most 0.6 mA, 50 nA (own rows)
     - 0.040 mA, 0.37 nA
     - 0.028 mA, 0.03 nA
     - 0.075 mA, 28.2 nA
     - as above
   * - Divider load on a tank side, and its change with DIVEN (div ``div_load_ff``, ``div_load_delta_ff``)
     - at most 20 fF, 1 fF (own rows)
     - 3.23, 0.72 fF
     - 2.99, 0.53 fF
     - 3.23, 0.52 fF
     - as above
   * - Divider device stress (div ``div_stress_v``)
     - at most 1.65 V (own row)
     - 1.47 V
     - 1.39 V
     - 1.52 V
     - as above
   * - Antenna with KEY high and BUFKEY low, against the sent carrier (div ``antenna_off_dbc``)
     - at most -40 dBc (own row)
     - -52.8 dBc
     - -52.6 dBc
     - -50.1 dBc
     - as above
   * - Six bits keyed wrongly, tx slot rule (tx ``bit_errors``)
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Six bits, 4 mismatch samples (tx ``bit_errors``)
     - 0
     - 0 in each
     -
     -
     - extracted
   * - Worst start and stop from the slot edges in the tx run (tx ``t_start_ns``, ``t_stop_ns``)
     -
     - 13.6, 4.1 ns
     - 15.9, 4.2 ns
     - 13.2, 3.9 ns
     - extracted
   * - Output in the tx run (tx ``vout_pp_mv``, weakest burst)
     -
     - 830 mV
     - 785 mV
     - 811 mV
     - extracted
   * - Model start against the transistors, worst of two bursts (model ``start_err_pct``)
     - at most 20%
     - 8.8%
     - 1.5%
     - 4.8%
     - model, extracted
   * - 32-bit pattern keyed wrongly by the model (model ``pattern_errors``)
     - 0
     - 0
     - 0
     - 0
     - model, sequencer in Icarus
   * - Supply keyed on, model and transistors (model ``i_on_model_ma``, ``i_on_tx_ma``)
     -
     - 6.19, 6.11 mA
     - 5.65, 5.56 mA
     - 6.47, 6.38 mA
     - model, extracted
   * - Sequencer testbench, failed checks of 1993 (rtl failures)
     - 0
     - 0
     -
     -
     - RTL in Icarus
   * - Unknown outputs after reset, RTL and gates (rtl ``reset_unknowns``)
     - 0
     - 0 of 228
     -
     -
     - Icarus
   * - Violations after routing (flow ``route_violations``)
     - 0
     - 0
     -
     -
     - OpenROAD flow
   * - Worst setup or hold slack, 5% derate (flow ``slack_slow_ns``, ``slack_fast_ns``)
     - at least 0 ns
     - slow 0.245 ns, fast 0.074 ns
     -
     -
     - OpenROAD flow
   * - Phase noise at 1 MHz, Leeson estimate (pnoise ``pn_1m_dbc``)
     - at most -120 dBc/Hz, stretch
     - -128.9 dBc/Hz
     -
     -
     - extracted core, an estimate

The crossings that the sign-off corners leave out (ss hot and ff hot at 1.08 V, ss devices with
bcs passives, ff devices with wcs passives, tt at -40 C and 105 C) are run by ``make crossings``
outside CI and kept in doc/crossings.rst, with burst, trim and div at each. At commit 83037ec
they met every row, with trimmed codes from 3 to 12, the five-bit range 0.87% or more from 433
MHz at each end, h3 at worst -34.5 dBc, a worst stress figure of 1.47 V and hold up to 26.9 mV
off the burst's level.

The rtl and flow rows simulate no process corner and are printed under tt. The flow's slow and
fast figures are its own corners, each timed with only its Liberty loaded.

Curves
------

.. figure:: tx_tt.png

   The whole transmitter keying 1 0 1 1 1 0 at 2 Mb/s, tt, extracted core and buffer (tx bench,
   .ci/run at 83037ec).

.. figure:: model_start.png

   Start-up of the output envelope, transistors against the envelope model, tt (model bench,
   .ci/run at 83037ec).

.. figure:: carrier_codes.png

   Carrier against TUNE[3:0] at the three corners, 60 nH, extracted core and buffer (trim bench,
   .ci/run at 83037ec).

.. figure:: supply_current.png

   Supply current through a 1 and a 0 bit at tt: VDDA of bk_tx with the extracted core and
   buffer, and VDDD of the sequencer as kit standard cells (power bench, .ci/run at 83037ec).

.. figure:: burst_edges.png

   The buffer's edges and off state in the burst run at each corner's own code: the output
   envelope over its steady level, the output common mode averaged over one carrier period, and
   the two sources (solid) and hold (dashed) against the sources' mean level in the burst. Hold is
   tied to the sources only while the key is low (burst bench, .ci/run at 83037ec; drawn by
   ``make plots``).

.. figure:: bk_osc_layout.png

   Layout of the oscillator core bk_osc, 186.7 um by 250.2 um (layout/bk_osc.py).

.. figure:: bk_buf_layout.png

   Layout of the buffer bk_buf, 246.8 um by 196.2 um (layout/bk_buf.py).

Notes on the figures
--------------------

The device stress figure is the worst gate-source, gate-drain or drain-source voltage of any
thin-oxide device in the core and buffer over the burst record, computed from node voltages of
the extracted core and buffer. It is held to 1.65 V, the kit's gate-source rating for these
devices (SG13G2 Process Specification, sections 2.1 and 2.2). It does not count gate to bulk,
which is printed apart (burst ``gate_bulk_v``): the gates of the pair and of the followers sit on
the tank, up to 1.78 V above the substrate at ff_hot, while their inverted channels take the
gate voltage against source and drain. Drain and source junctions to the substrate are printed
apart too (burst ``junction_v``, at most 1.78 V at ff_hot), because the tank nodes swing above
VDDA and the same document rates those junctions at 12 V. The most forward-biased junction
(burst ``forward_v``, at most 0.21 V) is the drain of a follower, which the tank's ring-down lifts
above VDDA through the follower's gate-drain capacitance while its drain switch is open.

The phase noise is an estimate, not a periodic noise analysis, which ngspice does not have. It
applies Leeson's linear time-invariant relation to the noise densities that .noise gives at the
keyed-on operating point of the core loaded by the buffer, with the tail noise near twice the
carrier mixed down by the switching pair, and takes the carrier and amplitude from a transient
started by the key edge and kick.

The power bench starts from the operating point with the key low, which stands for an idle of
unbounded length, keys one isolated 1 and then a 0. p_on is the mean over the 1 bit from key
edge to key edge, so the start and the overshoot are counted. i_off is the larger of two
readings: VDDA from 100 ns after the falling key to the end of the 0 bit, and VDDA before the
key rises, after the idle; each adds VDDD (the sequencer and the key buffer) over a whole clock
period with both clock edges. At tt the reading after the burst is the larger, 8.71 uA, of which
8.03 uA is VDDA and 0.67 uA VDDD; after the idle it is 8.04 uA. At ff_hot the keyed-off current
is 15.8 to 16.1 uA, over the aim of 10 uA: an operating point there at 585baa0, whose buffer is
the same (schematic buffer on the extracted core, key low), puts 11.7 uA in
the buffer, 5.6 uA of it in the hold replica's sink and 2.5 uA through each off 640 um sink
switch, and 2.7 uA in the core (doc/failures.rst, Keyed-off current at ff_hot).

The buffer's edges are judged over the whole burst. overshoot_pct is the largest envelope after
the rising key over its steady level. hold_error_mv compares hold, the level that the two sources
are tied to while the key is low, with the sources' mean level in the burst, 10 ns before the
first rising key (after the idle) and before the second (300 ns after the burst), and takes the
worse. cm_step_mv is the largest departure of (OUTP+OUTN)/2, averaged over one carrier period so
that its 2f ripple drops out, from its value before the edge, within 20 ns of each of the three
key edges. Hold meets its aim of 10 mV at tt and ss_cold (6.7 and 7.9 mV) and misses it at
ff_hot, where the off sink switches' leakage pulls it 23.7 mV under the burst's level, and in four
of the ten mismatch samples at tt, where the replica's mismatch puts it up to 26.0 mV off after
an idle (doc/failures.rst, Hold off the burst's source level). The common-mode step at the next
rising key follows hold, up to 45.7 mV in those samples against the row's 50 mV. During a burst at ff_hot the output
common mode settles about 28 mV above its level at rest over the first 60 ns (plot above); no
row judges it,
since the antenna takes the difference.

The five-bit range is read by the trim bench at CODE 0 and 31 with the corner's coil and with
it at 57 and 63 nH (60 nH within 5%), since the carrier scales as L^-1/2. spare_high_pct is how
far CODE 0 lies above 433 MHz on the worst coil, and spare_low_pct how far CODE 31 lies below;
both stay above 0.6%, more than one fine step (0.40 to 0.44%), at every corner. The least are
ff_hot with 57 nH (426.9 MHz at CODE 31, 1.43% below 433 MHz) and ss_cold with 63 nH (440.1 MHz
at CODE 0, 1.64% above). At the crossings the least is 0.87% (doc/crossings.rst). The fine bit
is 0.48 of the four-bit LSB at every corner.

The div bench keys the extracted core and buffer with bk_div, KEY high and BUFKEY low, at CODE 0
and 31, and counts DIV's rises against the carrier's own cycles over about 100 ns after DIVEN
rises; then it raises BUFKEY to read the carrier sent. Its load on each tank side is the
divider's input current at the carrier in quadrature with the tank voltage, Im(I/V)/(2 pi f),
with the divider enabled and disabled. The disabled current is read with
the tank quiet and with it running, and the larger is taken. bk_div's toggling range from a
stand-in tank, outside CI, is in signoff/div_range (``make div-range``).

The flow's violation count covers the detailed router's violations, its final DRC report and
antenna nets. The KLayout density rules of the kit are chip-level rules, met once the chip is
filled, and are not part of the stock flow's finish, so they are not counted. The fast corner's
worst slack is the hold of the synchroniser's second flop.

The envelope model (doc/model.rst) fixes four constants rather than fitting them: the key
smoothing width and lag, and the kick window and strength. Everything else is fitted at each
corner from the core and buffer benches. Its growth is fitted to the core bench's output rather
than to the tank, because the class-AB buffer's output reaches 90% while the tank is near 80%.
At tt the model starts 8.8% late against bk_tx, the most of any corner (doc/model.rst).

Changes from the original design
--------------------------------

beaconkeyer started from the design report "'UMAINE ECE' Morse Code ROM and Transmitter at ISM
Band Frequency". That circuit keys a 433 MHz LC oscillator from a Morse code ROM and drives the
same 74 ohm antenna. Its architecture is kept: a counter and a 32-to-1 selection gate the
oscillator, which runs for a 1 and is silent for a 0, and source followers drive the antenna.
The following was changed.

Supply
   The original runs from a band-gap reference that draws on a charged off-chip capacitor and
   supplies the whole circuit at about 1.2 V (section 2.1). beaconkeyer runs from the chip's
   regulated 1.08 to 1.32 V supply and takes a 100 uA reference current, because a transmitter
   macro sits in a larger chip, and its limits are met over the whole supply range instead of at
   one voltage.

Devices and sequencer
   The circuit is built on the IHP SG13G2 kit with its 1.2 V thin-oxide MOS devices, cap_cmim,
   rppd and rhigh. The original's clocks from a voltage-controlled oscillator and T flip-flops,
   its 4 x 32 ROM and transmission-gate multiplexer, and the delay element and D flip-flop that
   cleaned the multiplexer's output (sections 2.2 to 2.4) are replaced by a synthesisable
   sequencer with static pattern pins and a registered KEY. Its 2 Mb/s bit clock comes from the
   chip, where the original derived 50 ms bits from its own oscillator. Because KEY is a
   register, no multiplexer glitch reaches the tank.

NMOS tank
   The original is a standard LC oscillator of 60 nH and 800 fF with a keyed current source
   (section 2.5). beaconkeyer uses a cross-coupled NMOS pair on a centre-tapped coil with the tap
   at VDDA. Each tank node swings about VDDA, so the swing is not clipped by the supply, and the
   tail current alone sets the amplitude.
   The output is 843 mV pp at tt, against the original's 325 mV pp (section 4.4), which meets
   the original's own wish for more output power (section 6.1). The swing above VDDA put 1.85 V
   on some thin-oxide devices at ff_hot in the first circuit, so the kick sits under a cascode
   and the off bank switches are held at mid-supply (design review R13).

Kick
   The original is started by a PMOS device that holds one side of the tank high while the
   control bit is 0, and reaches its full output in about 20 ns (sections 2.5 and 4.4). In
   beaconkeyer a short pulse pulls TP down by 0.15 to 0.4 V on every rising key edge, with a
   matched dummy on TN, so each burst grows from a known amplitude and not from noise. That sets
   the start time at every corner, and is what the envelope model reproduces.

Trim bank
   The original sets its frequency with one fixed capacitor, lowered by hand for the parasitics
   (section 2.5). The kit's MIM capacitance moves by 10% over its corners, almost 10% of
   frequency, so beaconkeyer adds a binary-weighted 4-bit bank of switched cap_cmim capacitors
   of about 100 fF per side for the least significant bit. The trimmed carrier stays within 1%
   of 433 MHz at every corner, and the bank's off switch nodes are fed through high-value
   resistors so that off bits stay nearly lossless. For the calibration the bank has a fifth,
   fine bit of 50 fF a side, bits 2% above binary and its fixed capacitance lowered, so that the
   five-bit range reaches 433 MHz with a 57 to 63 nH coil at every corner and crossing with more
   than a fine step to spare (design review C3).

Buffer
   The original adds a voltage buffer to each oscillator output, sized for a few milliamps, to
   drive the antenna (section 2.5). beaconkeyer's first buffer was a class-A source follower with
   4.5 mA sinks, whose sinking side cut off at every negative peak of its 656 mV pp output and put
   the third harmonic at -23 dBc (design review R21). The buffer is now class AB: each sink gate
   also takes the opposite tank side through 0.25 pF, so the sink pulls the load's negative half
   wave and the follower the positive one, with 1.8 mA at rest a side. The output rose to 843 mV pp
   with the third harmonic at -43.5 dBc over the whole bit at tt, and the power keyed on fell from
   11.94 mW to 7.44 mW, so 16.1% of it reaches the antenna, against 6.1% before.
   It is keyed in order (the sinks last on and first off) and ties its two sources together at
   their operating level while off, so every burst starts from equal sources (R22, C1), and it is
   drawn and extracted (R23). Its sink gates' bias resistors are a few kilohms, so the bias is back
   within 20 ns of the key (R24), and 256 um clamps hold its outputs while it is off, so the
   output common mode steps at most 37 mV at a key edge and the antenna stays 50 dB under the
   carrier when only the core runs (R25). It has its own key, BUFKEY, for the calibration.
