beaconkeyer datasheet
=====================

beaconkeyer is a 433 MHz on-off-keyed transmitter macro for IHP SG13G2 at 1.2 V. A pattern
sequencer reads a static 32-bit beacon pattern at a 2 Mb/s bit clock and keys a cross-coupled
NMOS LC oscillator, which runs for a 1 and is silent for a 0. A keyed source-follower buffer drives
a 74 ohm antenna through cap_cmim coupling capacitors. A short kick on each rising key edge starts
every burst from a known amplitude, and a 4-bit switched capacitor bank trims the carrier to
within 1% of 433 MHz at every corner.

The macro has two parts. bk_tx is the analog transmitter on VDDA: the drawn oscillator core
bk_osc (tail, pair, kick and trim bank), the keyed buffer bk_buf and the off-core coil. bk_seq is
the synthesisable sequencer on VDDD, built from the kit's standard cells.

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
       through a two-flop synchroniser.
   * - PAT[31:0]
     - input
     - bk_seq
     - Beacon pattern, static while EN is high. PAT[0] is sent first and the pattern repeats.
   * - TUNE[3:0]
     - input
     - bk_tx
     - Carrier trim code, static. A higher code adds tank capacitance and lowers the carrier.
   * - OUTP, OUTN
     - output
     - bk_tx
     - Differential output into a 74 ohm antenna, AC-coupled through 20 pF on each side.
   * - TP, TN
     - analog
     - bk_tx
     - Tank nodes of bk_osc, to the off-core 60 nH centre-tapped coil (Q of 10 at 433 MHz),
       whose tap goes to VDDA. bk_tx holds a lumped model of the coil for simulation.

KEY runs from bk_seq to bk_tx inside the macro. With EN rising between CLK rises e0 and e1, the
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

Every figure below comes from one run of ``.ci/run`` (``make test``) on a clean clone at commit
9418b51, in 1612 s on 8 cores. The source column says what was simulated. "Extracted core" means
that bk_osc is simulated as extracted from its layout (capacitance only), while the buffer, the
coil model, the key buffer and the sequencer are schematic transistors with estimated wire loads.
The sign-off tool labels those rows "met on the schematic" because part of the circuit stays
schematic. burst, tx, core and model run at the code that their own search finds at each corner
(7, 3 and 11), and push runs at code 7 as its row asks for a fixed code.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure (bench and figure name)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Carrier error after trim (trim ``f_err_pct``)
     - at most 1%
     - 0.03%, code 7
     - 0.41%, code 3
     - 0.19%, code 11
     - extracted core
   * - Carrier at codes 0 and 15 (trim)
     -
     - 467.8, 400.5 MHz
     - 450.5, 383.7 MHz
     - 486.0, 418.6 MHz
     - extracted core
   * - Carrier in the burst run (burst ``f_mhz``)
     -
     - 432.6 MHz
     - 434.5 MHz
     - 433.6 MHz
     - extracted core
   * - Differential output, peak to peak (burst ``vout_pp_mv``)
     - at least 300 mV
     - 656 mV
     - 591 mV
     - 705 mV
     - extracted core
   * - Key rise to 90% of the output (burst ``t_start_ns``)
     - at most 40 ns
     - 9.2 ns
     - 11.6 ns
     - 8.7 ns
     - extracted core
   * - Key fall to below 10% of the output (burst ``t_stop_ns``)
     - at most 40 ns
     - 1.8 ns
     - 1.6 ns
     - 1.9 ns
     - extracted core
   * - Tank ring-down to 10%, beside t_stop (burst ``t_ring_ns``)
     -
     - 15.2 ns
     - 16.0 ns
     - 15.6 ns
     - extracted core
   * - Tank start, key rise to 90% (core ``t_start_ns``, signoff/bk_osc.toml)
     - at most 40 ns
     - 14.2 ns
     - 16.1 ns
     - 13.8 ns
     - extracted core
   * - Differential tank amplitude, peak (burst ``amp_tank_mv``)
     -
     - 861 mV
     - 766 mV
     - 961 mV
     - extracted core
   * - Tail current (burst ``tail_ma``)
     -
     - 0.81 mA
     - 0.71 mA
     - 0.91 mA
     - extracted core
   * - Buffer sink margin at the negative peak (burst ``sink_margin_mv``)
     -
     - 237 mV
     - 127 mV
     - 334 mV
     - extracted core
   * - Pushing, 1.08 to 1.32 V at code 7 (push ``push_pct``)
     - at most 1%
     - 0.002%
     - 0.028%
     - not a row
     - extracted core
   * - Second harmonic, 10 mismatch samples (burst ``h2_dbc``)
     - at most -30 dBc
     - worst -46.8 dBc
     -
     -
     - extracted core
   * - Power keyed on (power ``p_on_mw``)
     - at most 16 mW
     - 11.94 mW
     -
     -
     - extracted core
   * - Current keyed off, sequencer clocked (power ``i_off_ua``)
     - at most 10 uA
     - 2.06 uA
     -
     -
     - extracted core
   * - Six bits keyed wrongly, slot rule (tx ``bit_errors``)
     - 0
     - 0
     - 0
     - 0
     - extracted core
   * - Six bits, 4 mismatch samples (tx ``bit_errors``)
     - 0
     - 0 in each
     -
     -
     - extracted core
   * - Worst start and stop from the slot edges (tx ``t_start_ns``, ``t_stop_ns``)
     -
     - 10.7, 3.3 ns
     - 12.9, 3.6 ns
     - 10.2, 3.0 ns
     - extracted core
   * - Model start against the transistors, worst burst (model ``start_err_pct``)
     - at most 20%
     - 2.3%
     - 6.1%
     - 2.3%
     - model and extracted core
   * - 32-bit pattern keyed wrongly by the model (model ``pattern_errors``)
     - 0
     - 0
     - 0
     - 0
     - model, sequencer in Icarus
   * - Supply keyed on, model and transistors (model ``i_on_model_ma``, ``i_on_tx_ma``)
     -
     - 10.14, 9.95 mA
     - 8.72, 8.75 mA
     - 11.38, 11.11 mA
     - model and extracted core
   * - Sequencer testbench, failed checks of 1993 (rtl ``failures``)
     - 0
     - 0
     -
     -
     - RTL in Icarus
   * - Unknown outputs after reset, RTL and gates (rtl ``reset_unknowns``)
     - 0
     - 0 of 228 samples
     -
     -
     - RTL and kit-cell netlist in Icarus
   * - Violations after routing (flow ``route_violations``)
     - 0
     - 0
     -
     -
     - OpenROAD flow
   * - Worst setup or hold slack, 5% derate (flow ``slack_slow_ns``, ``slack_fast_ns``)
     - at least 0 ns
     - slow 0.245 ns, fast 0.074 ns (hold)
     -
     -
     - OpenROAD flow
   * - Worst terminal-pair voltage of a thin-oxide device (burst ``stress_v``)
     - at most 1.65 V (own row)
     - 1.39 V
     - 1.50 V
     - 1.47 V
     - extracted core
   * - Phase noise at 1 MHz offset (pnoise ``pn_1m_dbc``)
     - at most -120 dBc/Hz, stretch
     - -129.2 dBc/Hz
     -
     -
     - extracted core, Leeson estimate

The crossings that the sign-off corners leave out (ss hot and ff hot at 1.08 V, ss devices with
bcs passives, ff devices with wcs passives, tt at -40 C and 105 C) are run by ``make crossings``
outside CI and kept in doc/crossings.rst. At commit 6875231 they met every row, with trimmed codes
from 3 to 12 and a worst stress figure of 1.48 V.

The rtl and flow rows simulate no process corner and are printed under tt. The flow's slow and
fast figures are its own corners, each timed with only its Liberty loaded.

Curves
------

.. figure:: tx_tt.png

   The whole transmitter keying 1 0 1 1 1 0 at 2 Mb/s, tt, extracted core (tx bench, .ci/run at 9418b51).

.. figure:: model_start.png

   Start-up of the output envelope, transistors against the envelope model, tt (model bench,
   .ci/run at 9418b51).

.. figure:: carrier_codes.png

   Carrier against TUNE[3:0] at the three corners, extracted core (trim bench, .ci/run at 9418b51).

.. figure:: supply_current.png

   Supply current through a 1 and a 0 bit at tt: VDDA of bk_tx with the extracted core, and
   VDDD of the sequencer as kit standard cells (power bench, .ci/run at 9418b51).

.. figure:: bk_osc_layout.png

   Layout of the oscillator core bk_osc, 186.7 um by 241.9 um (layout/bk_osc.py).

Notes on the figures
--------------------

The device stress figure is the worst gate-source, gate-drain or drain-source voltage of any
thin-oxide device in the core and buffer over the burst record, computed from node voltages of
the extracted core and the schematic buffer. It is held to 1.65 V, the kit's gate-source rating
for these devices (SG13G2 Process Specification, sections 2.1 and 2.2). Drain and source
junctions to the substrate are printed apart (burst ``junction_v``, at most 1.81 V at ff_hot),
because the tank nodes swing above VDDA and the same document rates those junctions at 12 V.

The phase noise is an estimate, not a periodic noise analysis, which ngspice does not have. It
applies Leeson's linear time-invariant relation to the noise densities that .noise gives at the
keyed-on operating point of the core loaded by the buffer, with the tail noise near twice the
carrier mixed down by the switching pair, and takes the carrier and amplitude from a transient
started by the key edge and kick.

The keyed-off current counts VDDA from 100 ns after the falling key, so the burst's own stop is
left out, and VDDD (the sequencer and the key buffer) over the whole clock period of the 0 bit,
with both clock edges. i_off is 1.39 uA on VDDA, most of it the rhigh divider that holds the off
bank switches at mid-supply, and 0.67 uA on VDDD.

The flow's violation count covers the detailed router's violations, its final DRC report and
antenna nets. The KLayout density rules of the kit are chip-level rules, met once the chip is
filled, and are not part of the stock flow's finish, so they are not counted. The fast corner's
worst slack is the hold of the synchroniser's second flop.

The envelope model (doc/model.rst) fixes four constants rather than fitting them: the key
smoothing width and lag, and the kick window and strength. Everything else is fitted at each
corner from the core and buffer benches.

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
   The output is 656 mV pp at tt, against the original's 325 mV pp (section 4.4), which meets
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
   resistors so that off bits stay nearly lossless.
