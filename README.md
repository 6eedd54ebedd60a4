# beaconkeyer

beaconkeyer is a 433 MHz on-off-keyed transmitter macro for IHP SG13G2 at 1.2 V. A pattern
sequencer reads a static 32-bit beacon pattern at a 2 Mb/s bit clock and keys a cross-coupled
NMOS LC oscillator, which runs for a 1 and is silent for a 0. A keyed source-follower buffer
drives a 74 ohm antenna through cap_cmim coupling capacitors. A one-sided kick on the rising key
edge starts every burst from a known amplitude, and a 4-bit switched capacitor bank trims the
carrier. For a frequency-locked calibration of the code, whose logic is not built yet, the bank
has a fifth, fine bit, the buffer has its own key, and a divider gives the carrier halved as a
logic clock.

```
             PAT[31:0]  EN                  TUNE[3:0] -> CODE[4:1], CODE[0] fine bit
                  |      |                      |
  CLK 2 MHz ---> bk_seq (SystemVerilog) --KEY-->+-----------------------------+
                                                v                             | BUFKEY
  IREF 100 uA -> bk_tail --TAIL--> bk_pair <--> TP/TN <--> bk_bank            |
                   |  |                           ^  \                        |
                   |  +--KEYD--> bk_kick ---------+   bk_coil, 60 nH, Q 10    |
                   |                              |   (off core, tap at VDDA) |
                   |                              +--> bk_div --DIV           |
                   |                                   (DIVEN)                |
                   +--NBIAS--> bk_buf <---------------------------------------+
                                 |
                            20 pF cap_cmim
                                 |
                           OUTP/OUTN, 74 ohm antenna
```

The oscillator core bk_osc contains bk_tail, bk_pair, bk_kick and bk_bank. It and the buffer bk_buf
are the drawn blocks. The analog macro bk_tx adds the coil model and the divider bk_div (schematic,
not drawn yet) and runs on VDDA. bk_seq runs on VDDD. Until the calibration logic exists, BUFKEY
is tied to KEY, TUNE[3:0] drives CODE[4:1], and CODE[0] and DIVEN are held low.

## Results

The datasheet, doc/datasheet.rst, gives the pins, operating conditions, every result at each
corner with its source, the main curves, and what changed from the original design.

The oscillator core bk_osc and the buffer bk_buf are drawn (layout/bk_osc.py, layout/bk_buf.py),
checked by DRC and LVS, and every transistor row below simulates both as extracted from their
layouts (capacitance only). The coil model, the divider bk_div, the key buffer and the sequencer
stay schematic, so signoff names these rows "met on the schematic". Limits are those of the
specification; the rows marked "own row" are the project's own. Every figure is from one run of
`.ci/run` (`make test`) on a clean clone with an empty HOME at commit 9e4b957, which ended in
SIGNOFF PASS for signoff/beaconkeyer.toml (33 of 33 rows, 5 of 5 faults), signoff/bk_osc.toml
and signoff/bk_buf.toml. It took 109 CPU minutes (6473 s user and 75 s system, GNU time) and
24.3 minutes on 8 cores. burst, tx and model find each corner's own trim code first (7, 3 and
11) and run at it.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Carrier error after trim, four bits, 60 nH (trim f_err_pct) | at most 1% | 0.10% (code 7) | 0.45% (code 3) | 0.06% (code 11) | extracted |
| Carrier at TUNE 0 and 15, 60 nH (trim) |  | 468.3, 399.6 MHz | 451.1, 382.9 MHz | 486.6, 417.7 MHz | extracted |
| Largest four-bit step, fine step (trim f_step_pct, f_fine_step_pct) |  | 1.20%, 0.42% | 1.25%, 0.44% | 1.16%, 0.40% | extracted |
| Carrier at CODE 0 and 31 with 57 nH (trim) |  | 480.6, 408.4 MHz | 462.9, 391.3 MHz | 499.4, 426.9 MHz | extracted |
| Carrier at CODE 0 and 31 with 63 nH (trim) |  | 456.9, 388.2 MHz | 440.1, 371.9 MHz | 474.8, 405.8 MHz | extracted |
| CODE 0 above 433 MHz, worst coil (trim spare_high_pct) | at least 0.6% (own row) | 5.52% | 1.64% | 9.65% | extracted |
| 433 MHz above CODE 31, worst coil (trim spare_low_pct) | at least 0.6% (own row) | 6.02% | 10.66% | 1.43% | extracted |
| Code and carrier found by the search (burst code, f_code_mhz) |  | 7, 433.1 MHz | 3, 435.6 MHz | 11, 433.8 MHz | extracted |
| Differential output (burst vout_pp_mv) | at least 300 mV pp | 843 | 796 | 821 | extracted |
| Third harmonic over the whole bit from 20 ns after the key (burst h3_dbc) | at most -30 dBc (own row) | -43.5 dBc | -40.8 dBc | -36.1 dBc | extracted |
| Third harmonic, 10 mismatch samples (burst h3_dbc) | at most -30 dBc (own row) | worst -42.4 dBc |  |  | extracted |
| Second harmonic, 10 mismatch samples (burst h2_dbc) | at most -30 dBc | worst -48.5 dBc |  |  | extracted |
| Key rise to 90% (burst t_start_ns) | at most 40 ns | 11.6 | 14.4 | 12.1 | extracted |
| Key fall to below 10% (burst t_stop_ns) | at most 40 ns | 1.5 | 2.7 | 2.7 | extracted |
| Tank ring-down to 10% (burst t_ring_ns) |  | 16.0 | 15.7 | 15.6 | extracted |
| Largest envelope after key-on over its steady value (burst overshoot_pct) | aim at most 2% | 1.18% | 0.63% | 1.57% | extracted |
| Buffer current 20 ns after the key against steady (burst buffer_step_pct) | aim within 5% | 0.22% | -0.98% | 0.85% | extracted |
| Output common-mode step within 20 ns of a key edge (burst cm_step_mv) | at most 50 mV (own row) | 28.2 | 37.1 | 28.9 | extracted |
| Output common-mode step, 10 mismatch samples (burst cm_step_mv) | at most 50 mV (own row) | 19.8 to 45.7 |  |  | extracted |
| Hold against the burst's mean source level, worse of after a burst and after an idle (burst hold_error_mv) | aim at most 10 mV, missed at ff_hot | 6.7 | 7.9 | 23.7 | extracted |
| Follower sources' largest difference before a second burst (burst source_offset_mv) | at most 20 mV (own row) | 0.002 mV | 1.02 mV | 0.002 mV | extracted |
| Follower's least current over the cycle (burst follower_min_ma) |  | 0.094 mA | 0.068 mA | 0.102 mA | extracted |
| Sink drain margin at the sink's own peak current, whole bit (burst sink_margin_mv) |  | 93 mV | -21 mV | 234 mV | extracted |
| Tank start, key rise to 90% (core t_start_ns, signoff/bk_osc.toml) | at most 40 ns | 13.7 | 15.3 | 12.9 | extracted core, schematic buffer |
| Buffer alone, 0.7 V peak differential drive (buf vout_pp_mv, signoff/bk_buf.toml) | at least 300 mV pp | 707 | 741 | 638 | extracted buffer |
| Differential tank amplitude, peak (burst amp_tank_mv) |  | 838 mV | 755 mV | 916 mV | extracted |
| Tail current (burst tail_ma) and its step 10 to 20 ns after the key edge (tail_step_pct) |  | 0.81 mA, -2.5% | 0.71 mA, 3.7% | 0.91 mA, 2.6% | extracted |
| Worst gate-source, gate-drain or drain-source voltage of a thin-oxide device (burst stress_v) | at most 1.65 V (own row) | 1.32 V | 1.21 V | 1.47 V | extracted |
| Worst drain or source junction to bulk, and gate to bulk (burst junction_v, gate_bulk_v) |  | 1.62, 1.62 V | 1.46, 1.46 V | 1.78, 1.78 V | extracted |
| Worst forward bias of a drain or source junction (burst forward_v) |  | 0.21 V | 0.20 V | 0.18 V | extracted |
| Pushing over 1.08 to 1.32 V at code 7 (push push_pct) | at most 1% | 0.005% | 0.039% | not a row | extracted |
| Power keyed on, key edge to key edge of an isolated 1 (power p_on_mw) | at most 16 mW | 7.44 mW | 5.80 mW * | 8.83 mW * | extracted |
| Current keyed off, worse of after a burst and after an idle (power i_off_ua) | at most 10 uA (aim at every corner) | 8.71 uA | 7.85 uA * | 16.1 uA *, aim missed | extracted |
| Current keyed off after an idle and after a burst (power i_off_idle_ua, i_off_burst_ua) |  | 8.04, 8.71 uA | 7.85, 7.01 uA * | 16.1, 15.8 uA * | extracted |
| Divider: missed or extra DIV rises at CODE 0 and 31 (div div_missed) | 0 (own row) | 0 | 0 | 0 | extracted core and buffer, schematic divider |
| Divider current enabled, disabled (div div_on_ma, div_off_na) | at most 0.6 mA, 50 nA (own rows) | 0.040 mA, 0.37 nA | 0.028 mA, 0.03 nA | 0.075 mA, 28.2 nA | as above |
| Divider load on a tank side, and its change with DIVEN (div div_load_ff, div_load_delta_ff) | at most 20 fF, 1 fF (own rows) | 3.23, 0.72 fF | 2.99, 0.53 fF | 3.23, 0.52 fF | as above |
| Divider device stress (div div_stress_v) | at most 1.65 V (own row) | 1.47 V | 1.39 V | 1.52 V | as above |
| Antenna with KEY high and BUFKEY low, against the sent carrier (div antenna_off_dbc) | at most -40 dBc (own row) | -52.8 dBc | -52.6 dBc | -50.1 dBc | as above |
| Six bits keyed wrongly, tx slot rule (tx bit_errors) | 0 | 0 | 0 | 0 | extracted |
| Six bits, 4 mismatch samples (tx bit_errors) | 0 | 0 in each |  |  | extracted |
| Worst start and stop from the slot edges in the tx run (tx t_start_ns, t_stop_ns) |  | 13.6, 4.1 ns | 15.9, 4.2 ns | 13.2, 3.9 ns | extracted |
| Output in the tx run (tx vout_pp_mv, weakest burst) |  | 830 mV | 785 mV | 811 mV | extracted |
| Model start against the transistors, worst of two bursts (model start_err_pct) | at most 20% | 8.8% | 1.5% | 4.8% | model, extracted |
| 32-bit pattern keyed wrongly by the model (model pattern_errors) | 0 | 0 | 0 | 0 | model, sequencer in Icarus |
| Supply keyed on, model and transistors (model i_on_model_ma, i_on_tx_ma) |  | 6.19, 6.11 mA | 5.65, 5.56 mA | 6.47, 6.38 mA | model, extracted |
| Sequencer testbench, failed checks of 1993 (rtl failures) | 0 | 0 |  |  | RTL in Icarus |
| Unknown outputs after reset, RTL and gates (rtl reset_unknowns) | 0 | 0 of 228 |  |  | Icarus |
| Violations after routing (flow route_violations) | 0 | 0 |  |  | OpenROAD flow |
| Worst setup or hold slack, 5% derate (flow slack_slow_ns, slack_fast_ns) | at least 0 ns | slow 0.245 ns, fast 0.074 ns |  |  | OpenROAD flow |
| Phase noise at 1 MHz, Leeson estimate (pnoise pn_1m_dbc) | at most -120 dBc/Hz, stretch | -128.9 dBc/Hz |  |  | extracted core, an estimate |

\* The power rows are judged at tt only. The figures marked with a star come from one run of
`signoff sim signoff/beaconkeyer.toml power --corner ss_cold,ff_hot --samples 0` at 83037ec,
outside CI, and its repeat with the benches of 9e4b957 gave the same figures. At ff_hot the keyed-off current misses the aim of 10 uA (16.1 uA after an idle,
15.8 uA after a burst, VDDD included). An operating point of the schematic buffer on the extracted
core with the key low at ff_hot, at 585baa0 with the same buffer, puts 11.7 uA in the buffer,
of which 5.6 uA is the hold replica's sink and 2.5 uA leaks through each off 640 um sink switch,
and 2.7 uA in the core (doc/failures.rst, Keyed-off current at ff_hot).

The buffer is a class-AB source follower. Each sink gate takes the opposite tank side through 0.25
pF of cap_cmim, so the sink pulls the load's negative half wave while the follower pushes the
positive one. At tt it puts 1.20 mW into the antenna (843 mV pp in the burst run) for 7.44 mW keyed
on, an efficiency of 16.1%, where the class-A buffer before it gave 656 mV pp for 11.94 mW (6.1%).
That meets the project's aims beyond the specification's limits: at least 650 mV pp for at most 8
mW at tt, and at least 400 mV pp at the worst corner (796 mV pp at ss_cold). The follower's current
falls to about 0.07 to 0.1 mA over part of each cycle at every corner and in every mismatch sample,
but never to zero. At ss_cold the sink leaves saturation by 21 mV at its own peak current, while
the follower still conducts, so the output does not clip (h3 -40.8 dBc over the whole bit).

The buffer's edges and off state were mended for the calibration, which counts the carrier with
the buffer off (doc/design_review.rst, R24 and R25). The sink gates' bias resistors are 6.8 / 9.8
/ 4.3 kohm, so the bias is back 20 ns after the key and every burst overshoots by at most 1.6%;
h3 and the sink margin are read over the whole bit from 20 ns after the key. Output clamps of 256
um close while the key is low and open before the drains close, and a 3.2 um cap_cmim from the
clamp driver to each sink gate takes back part of the gate's jump at key-on, so the output common
mode steps at most 37 mV at a key edge (45.7 mV in the worst mismatch sample). Hold, the level
the two sources are tied to while off, is within 7.9 mV of the burst's mean source level at tt and
ss_cold, but 23.7 mV under it at ff_hot, and 1.6 to 26.0 mV off it after an idle over the ten
mismatch samples (the aim is 10 mV; doc/failures.rst, Hold off the burst's source level). BUFKEY
keys the buffer alone: with the core keyed and the buffer off, the antenna carries -50 dBc or
less of the sent carrier.

The phase noise is an estimate from .noise, because ngspice has no periodic noise analysis. The
stress row holds every thin-oxide device of the core and buffer to 1.65 V, the kit's gate-source
rating (SG13G2 Process Specification, sections 2.1 and 2.2), because at ff_hot an off device of
any static gate already carries the whole 1.32 V supply and its edges overshoot it. The stress
figure counts gate to source, gate to drain and drain to source. Gate to bulk is printed apart
(gate_bulk_v): the pair's and followers' gates sit on the tank, up to 1.78 V above the substrate
at ff_hot, while their channels, inverted, take the gate voltage against their source and drain.
The junction figure is reverse bias of the drains on the tank, which the same document rates at
12 V. The forward figure comes from the follower drains, which the tank's ring-down lifts up to
0.21 V above VDDA through the followers' gate-drain capacitance while the drain switches are open,
well below the junction's turn-on. The seven planted faults were caught in the same run (below,
under Benches). The rtl and flow rows simulate no corner and are printed under tt.
Every row of the specification and every own row is met. signoff/pending, which CI prints, lists
the calibration's parts that are not built yet (its logic bk_cal and bk_ctrl with their bench,
fault and flow, the model's code inputs, the cal bench and `make calibrate`) and the two aims
that are missed: hold within 10 mV of the burst's source level at ff_hot and in mismatch, and
i_off at most 10 uA at ff_hot.

The runs outside CI at the crossings of the supply, temperature and passive ranges are in
doc/crossings.rst, from one run of `make crossings` at commit 83037ec (burst, trim and div), with
burst at the code its own search finds. Some documents were uncommitted then; the circuits,
benches and configurations were those of that commit. No row was missed there: the trimmed code
stays between 3 and 12, the five-bit range keeps 0.87% to spare at the low end (ss devices at
-40 C with bcs passives) and 0.92% at the high end (ff devices at 105 C with wcs passives), the
worst h3 is -34.5 dBc (ff devices at 1.08 V and 105 C), the worst stress figure 1.47 V, the
largest output common-mode step 44.6 mV, div misses no edge, and the follower's least current is
0.044 mA (ss devices at -40 C with bcs passives). Hold is up to 26.9 mV off the burst's level
there. The run at 585baa0, before the bank was widened, had left 0.07% and 0.49% to spare at the
high end with wcs passives (doc/failures.rst, Range short at the crossings).

![Differential antenna voltage keying 1 0 1 1 1 0 at tt](doc/tx_tt.png)

The keyed output above is the tx record at tt from the same run, with the core and buffer
extracted.

### CI time

`make test` must fit in CI's 120 minutes on a machine with 2 cores, so it is held to 120 CPU
minutes. The clean-clone run before this buffer took 229. Three changes brought it down without
dropping a row, corner, sample or fault: the trim search predicts the code from the bank's step law
and stops once the two codes around 433 MHz are simulated (two or three short runs where it took
four or five), the search and trim windows end at 50 ns, and tx, the model's compare deck, burst,
trim and the search limit the step only where a carrier is measured. The analog transients run on the KLU solver, and the
pnoise deck stays on Sparse for its .noise. The drawn cells are simulated from their extraction
with the identical fingers of each device grouped into one instance (scripts/merge_fingers.py, run
by `make extract`), because Magic writes each of the buffer's 578 fingers as a device and ngspice
then took 3.3 times as long for each run. The grouped netlist gave the same output level, carrier,
h3 and start to four digits in a 100 ns burst at tt. The calibration's analog parts (the div
bench and its fault, the coil runs in trim and bk_div in every deck of bk_tx) took the run to 168
CPU minutes at 719c188. The disabled divider then left the decks of single blocks (burst, core,
model core, pnoise), and burst limits its step to 20 ps only where the carrier or an edge is read,
through a Verilog-A step bound driven by a window source, with every printed figure the same at
tt; the run at 585baa0 took 105 CPU minutes, and the one at 83037ec, with the bank widened for
the crossings, 107. Its repeat at b7ff43b took 120 on another machine, so trim, the search, push
and power now hold their fine step only around the part of the record that needs it, and the run
at 9e4b957 took 109. The time of one run moves by up to 40% with other work on the machine's
host: clean-clone runs at aeef7cc (two) and 4802c39, whose benches are those of 9e4b957, took
137, 142 and 126 CPU minutes (27 to 32 minutes on 8 cores), so the budget is missed on some hosts
and tx (about 26 CPU minutes) is where the next cut has to come from. doc/failures.rst (Bench
run time) holds each bench's CPU time before and after, and shows that no figure moved by more
than its tolerance.

## Layout

![bk_osc layout](doc/bk_osc_layout.png)

layout/bk_osc.py draws the core with gdstk from the kit's PCells (made one at a time by KLayout
in layout/pcells.py, with the drawing helpers that both cell scripts share in layout/draw.py);
the capacitor bank, with its fine bit, is drawn in layout/bank.py. The core is 186.7 um by 250.2
um (46,708 um2). The tank axis is vertical: TP is on the left and TN on the right, both on
TopMetal1. The cross-coupled pair is an ABBA quad with end dummies, the tail mirror's eight units
are interdigitated with the reference diode, the kick and its dummy mirror each other under the
tank straps, and the bank is drawn as two mirrored columns with the switches on the axis. The
four 5 pF NBIAS capacitors sit on either side, since a single MIM device may hold at most
5625 um2 (rule MIM.g).

![bk_buf layout](doc/bk_buf_layout.png)

layout/bk_buf.py draws the buffer the same way, 246.8 um by 196.2 um (48,432 um2), with the tank
axis vertical and the P side on the left. Each 20 pF coupling capacitor is four 57.7 um cap_cmim
devices in a 2 x 2 block along the bottom, with OUTP and OUTN leaving on Metal5 at the blocks'
centres. Above them the sinks, the sink switches and the followers each lie in one row, their P
and N finger groups interdigitated ABBA about the axis with an end dummy at each side, and the
drain switches mirrored in the top row. Three 3.6 um Metal2 buses run between each pair of rows,
a substrate tie sits in every gap between finger groups, and the keying logic and the source
ties lie in two wings beside the follower and drain rows. The cross-coupling capacitors and the
sink bias resistors are mirrored under the TP and TN straps, and the 256 um output clamps lie in
four 64 um fingers each in the gap between the capacitor blocks.

Both scripts measure two rules on the GDS they write, with layout/rules.py. In the core the
farthest N+ point from a substrate tie is 7.8 um and in the buffer 8.8 um (LU.b allows 20 um).
The least space beside a wide line is 0.30 um on Metal2 in both, 0.06 um above its 0.24 um rule.

## Running it

The project needs `signoff`, the sign-off tool this machine provides, with ngspice 45 (with
d_cosim and Icarus's ivlng), Icarus Verilog, Yosys, OpenVAF, OpenROAD with the stock
OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow) and the IHP SG13G2 kit under
`$PDK_ROOT`.
Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.

Main job, the whole transmitter keying 1 0 1 1 1 0 at typical, with a plot of the keyed output
in build/tx_tt.png:

    make tx

Tests, the measurement tests and `signoff run` on every configuration in signoff/
(signoff/beaconkeyer.toml for every transistor row, signoff/bk_osc.toml and signoff/bk_buf.toml
for the drawn core's and buffer's DRC, LVS and own rows):

    make test

The crossings, outside CI (about 10 minutes on 8 cores), write doc/crossings.rst:

    make crossings

Both commands install the Python packages the project imports (gdstk among them) and build the
sequencer's cosimulation image, its standard-cell netlist, the core's and buffer's GDS, their
extracted netlists with grouped fingers (`make extract`, through `signoff extract`), and the
envelope model and the model bench's step bound (OpenVAF, for a generic CPU) from source. `make
plots` redraws the datasheet's curves from the last `make test` run. `.ci/run` adds the system
packages and runs `make test`.

## Blocks

| Block | File | Ports |
|---|---|---|
| bk_tail | ip/bk_tail.sp | VDDA VSS IREF KEY TAIL NBIAS KEYD |
| bk_pair | ip/bk_pair.sp | TP TN TAIL VSS |
| bk_bank | ip/bk_bank.sp | VDDA VSS TP TN CODE4 CODE3 CODE2 CODE1 CODE0 |
| bk_kick | ip/bk_kick.sp | VDDA VSS KEYD TP TN |
| bk_osc | ip/bk_osc.sp | VDDA VSS IREF KEY CODE4 CODE3 CODE2 CODE1 CODE0 TP TN NBIAS KEYD |
| bk_coil | ip/bk_coil.sp | TP TN CT, parameter l (60 nH; a lumped model of the off-core coil, Q 10) |
| bk_buf | ip/bk_buf.sp | VDDA VSS TP TN NBIAS KEYD OUTP OUTN (KEYD is BUFKEY in bk_tx) |
| bk_div | ip/bk_div.sp | VDDA VSS TP TN DIVEN DIV |
| bk_tx | ip/bk_tx.sp | VDDA VSS IREF KEY BUFKEY CODE4 CODE3 CODE2 CODE1 CODE0 DIVEN DIV OUTP OUTN, parameter lcoil |
| bk_seq | rtl/bk_seq.sv | CLK EN PAT[31:0] KEY |
| envelope model of bk_tx | model/bk_tx.va | KEY VDDA VSS ENV OUT |

The schematic MOS devices leave as, ad, ps and pd at zero, so the kit model computes the junction
areas from the width and finger count; the extracted core carries the drawn areas. First-cut sizes
come from the gm/ID tables that gmid/sweep.py generates from kit sweeps at the three corners.

With EN rising between CLK rises e0 and e1, the synchroniser is through at e2 and PAT[0] is keyed
at e3. Bit k occupies e(3+k) to e(4+k), and the pattern repeats every 32 bits. EN low clears the
sequencer at once. Hold EN low until the supplies are up. The sequencer has no other reset, so with
EN high from power-up the pattern starts at an arbitrary bit.

The coil is off the macro and reaches TP and TN through pads. Each tank pin may carry one kit analog
pad (sg13g2_IOPadAnalog) beyond the macro. More capacitance there can leave no code within 1% of
433 MHz at ss_cold.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| burst | command: the code search, then bk_osc, bk_buf, bk_coil and the disabled bk_div on separate supplies, from the operating point with the key low (an idle of unbounded length), keyed for 400 ns, off for 300 ns and on again | code, f_code_mhz, vout_pp_mv, t_start_ns, t_stop_ns, t_ring_ns, f_mhz, h2_dbc, h3_dbc (whole bit from 20 ns after the key), overshoot_pct, amp_tank_mv, tail_ma, tail_step_pct, buffer_ma, buffer_step_pct, sink_margin_mv (whole bit), follower_min_ma, stress_v, junction_v, gate_bulk_v, forward_v, source_offset_mv, hold_error_mv, cm_step_mv |
| trim | bk_tx at each of the 16 TUNE codes, and at CODE 0 and 31 with 57, 60 and 63 nH coils | f_err_pct, code, f_code0_mhz, f_code15_mhz, f_step_pct, f_fine_step_pct, fine_ratio, the end carriers on each coil, spare_high_pct, spare_low_pct |
| push | bk_tx at code 7 at 1.08, 1.2 and 1.32 V | push_pct |
| div | command: the extracted core and buffer with bk_div, KEY high and BUFKEY low, DIVEN raised after the carrier starts, then BUFKEY raised, at CODE 0 and 31 | div_missed, div_on_ma, div_off_na, div_load_ff, div_load_delta_ff, div_stress_v, antenna_off_dbc |
| power | command: bk_tx from the operating point with the key low, keyed 1 then 0 on VDDA, bk_seq as kit cells on VDDD, summed | p_on_mw (key edge to key edge), i_off_ua (the larger of after a burst and after the idle) and their parts |
| tx | command: the code search, then bk_seq through d_cosim keying bk_tx with 1 0 1 1 1 0 at 2 Mb/s | code, f_code_mhz, bit_errors (by the slot rule), vout_pp_mv, t_start_ns, t_stop_ns |
| pnoise | .noise of the core, loaded by bk_buf, at its keyed-on operating point, Leeson estimate with tail noise taken at the core's tail net; a transient started by the key edge and kick gives the amplitude | pn_1m_dbc (an estimate) |
| model | command: the code search, core and buffer block benches that fit the envelope model, a bk_tx run keyed 0 0 1 1 0 1 against the model (a burst after a run of zeros and one after a run of ones), and the model keyed by bk_seq with 32 bits | start_err_pct, pattern_errors, the fitted constants, both supply currents |
| rtl | command: Icarus, the self-checking testbench around a reference model and the reset test on the RTL and the gate netlist | failures, reset_unknowns |
| flow | command: bk_seq through the kit's stock OpenROAD flow at the slow and fast corners | route_violations, slack_slow_ns, slack_fast_ns |
| core (signoff/bk_osc.toml) | command: the code search, then the extracted bk_osc on bk_coil, loaded by bk_buf, keyed once | code, t_start_ns, amp_tank_mv, f_mhz |
| buf (signoff/bk_buf.toml) | the extracted bk_buf keyed on, TP and TN driven about VDDA at 433 MHz with 0.7 V peak differential through 50 ohm, into the antenna | vout_pp_mv |

burst, tx, core and model find the corner's own trim code first. The search starts at code 7,
predicts the code at 433 MHz from the bank's step law (1/f squared rising linearly with the
code), and stops once the two codes about 433 MHz (or an end code) are simulated. It runs in the
bench's own circuit (so a mismatch sample searches its own devices) with the trim bench's key and
window, and it picks the code nearest 433 MHz as the trim bench does.

The post steps share one measurement module, beaconkeyer/measure.py, tested in tests/ on synthetic
records that tests/cases/make_cases.py writes. burst takes the tail current from the core's pin
currents and the stress from the voltage of every node of a thin-oxide device, so both hold on the
extracted cells. The sink margin and the follower's least current come from replicas of the sink
and follower in the deck, driven by voltage copies of their own terminals, because the extracted
buffer's devices have no names to probe. tx keys a slot right only if a 1 holds 90% of its burst's
steady level from 40 ns after its slot edge to the slot's end, and a 0 after a 1 stays below 10%
from 40 ns after its edge, besides the decision from the middle of the slot. The planted faults are
patches in tests/faults/ that the sign-off applies to a copy of the project. Three are in the macro
netlist ip/bk_tx.sp, since the core and the buffer are drawn and a slip in their schematics alone
would only fail LVS: buffer_bias_unkeyed (the buffer's key input on VDDA) fails i_off,
sink_bias_on_supply (the buffer's NBIAS pin on VDDA) fails p_on, and key_load_slip (the BUFKEY
wire load written 20p instead of 20f, so the buffer of bk_tx turns on late) fails the model's
model_start. One is in the divider's schematic: div_coupling_small (its input coupling
capacitors drawn 0.6 um square instead of 2 um) misses edges at ss_cold and fails div_edges. Two
are in the layouts: pair_cross_coupling (the pair's gates both drawn to the TP
drain) is caught by LVS of bk_osc, and bk_buf_coupling_one_plate (a coupling capacitor drawn as one
115.4 um plate again) by DRC of bk_buf (rule MIM.g). One is in the logic (seq_sync_one_flop, the
key register enabled from the first synchroniser flop, caught by rtl_bench).

The design review of the plan is kept in doc/design_review.rst and the failures met while
building in doc/failures.rst.
