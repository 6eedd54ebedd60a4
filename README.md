# beaconkeyer

beaconkeyer is a 433 MHz on-off-keyed transmitter macro for IHP SG13G2 at 1.2 V. A pattern
sequencer reads a static 32-bit beacon pattern at a 2 Mb/s bit clock and keys a cross-coupled
NMOS LC oscillator, which runs for a 1 and is silent for a 0. A keyed source-follower buffer
drives a 74 ohm antenna through cap_cmim coupling capacitors. A one-sided kick on the rising key
edge starts every burst from a known amplitude, and a 4-bit switched capacitor bank trims the
carrier.

```
             PAT[31:0]  EN                  TUNE[3:0]
                  |      |                      |
  CLK 2 MHz ---> bk_seq (SystemVerilog) --KEY-->+
                                                v
  IREF 100 uA -> bk_tail --TAIL--> bk_pair <--> TP/TN <--> bk_bank
                   |  |                           ^  \
                   |  +--KEYD--> bk_kick ---------+   bk_coil, 60 nH, Q 10 (off core, tap at VDDA)
                   |                                     |
                   +--NBIAS, KEYD--> bk_buf <------------+
                                       |
                                  20 pF cap_cmim
                                       |
                                 OUTP/OUTN, 74 ohm antenna
```

The oscillator core bk_osc contains bk_tail, bk_pair, bk_kick and bk_bank, and is the drawn block. The analog macro
bk_tx adds bk_buf and the coil model and runs on VDDA. bk_seq runs on VDDD.

## Results

The datasheet, doc/datasheet.rst, gives the pins, operating conditions, every result at each
corner with its source, the main curves, and what changed from the original design.

The oscillator core bk_osc is drawn (layout/bk_osc.py), checked by DRC and LVS, and every
transistor row below simulates it as extracted from that layout (capacitance only). The buffer,
the coil model, the key buffer and the sequencer stay schematic (transistors, with estimated wire
loads on the nets that leave the core), so signoff names these rows "met on the schematic".
Limits are those of the specification. Every figure is from one run of `.ci/run` (`make test`)
on a clean clone at commit 9418b51, in 1612 s on 8 cores, which ended in SIGNOFF PASS for both
signoff/beaconkeyer.toml and signoff/bk_osc.toml. burst, tx, core and model find each corner's
own trim code first (7, 3 and 11) and run at it.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Carrier error after trim (trim f_err_pct) | at most 1% | 0.03% (code 7) | 0.41% (code 3) | 0.19% (code 11) | extracted core |
| Carrier at codes 0 and 15 (trim) | | 467.8, 400.5 MHz | 450.5, 383.7 MHz | 486.0, 418.6 MHz | extracted core |
| Largest trim step (trim f_step_pct) | | 1.19% | 1.23% | 1.14% | extracted core |
| Code and carrier found by the search (burst code, f_code_mhz) | | 7, 432.9 MHz | 3, 434.8 MHz | 11, 433.8 MHz | extracted core |
| Differential output (burst vout_pp_mv) | at least 300 mV pp | 656 | 591 | 705 | extracted core |
| Key rise to 90% (burst t_start_ns) | at most 40 ns | 9.2 | 11.6 | 8.7 | extracted core |
| Key fall to below 10% (burst t_stop_ns) | at most 40 ns | 1.8 | 1.6 | 1.9 | extracted core |
| Tank ring-down to 10% (burst t_ring_ns) | | 15.2 | 16.0 | 15.6 | extracted core |
| Tank start, key rise to 90% (core t_start_ns, signoff/bk_osc.toml) | at most 40 ns | 14.2 | 16.1 | 13.8 | extracted core |
| Differential tank amplitude, peak (burst amp_tank_mv) | | 861 mV | 766 mV | 961 mV | extracted core |
| Tail current (burst tail_ma) and its step 10 to 20 ns after the key edge (tail_step_pct) | | 0.81 mA, -3.6% | 0.71 mA, 2.7% | 0.91 mA, 3.5% | extracted core |
| Buffer sink drain margin at the negative peak (burst sink_margin_mv) | | 237 mV | 127 mV | 334 mV | extracted core |
| Worst terminal-pair voltage of a thin-oxide device (burst stress_v) | at most 1.65 V (own row) | 1.39 V | 1.50 V | 1.47 V | extracted core |
| Worst drain or source junction to bulk (burst junction_v) | | 1.63 V | 1.46 V | 1.81 V | extracted core |
| Pushing over 1.08 to 1.32 V at code 7 (push push_pct) | at most 1% | 0.002% | 0.028% | not a row | extracted core |
| Second harmonic, 10 mismatch samples (burst h2_dbc) | at most -30 dBc | worst -46.8 dBc | | | extracted core |
| Power keyed on (power p_on_mw) | at most 16 mW | 11.94 mW | | | extracted core |
| Current keyed off (power i_off_ua) | at most 10 uA | 2.06 uA | | | extracted core |
| Six bits keyed wrongly, tx slot rule (tx bit_errors) | 0 | 0 | 0 | 0 | extracted core |
| Six bits, 4 mismatch samples (tx bit_errors) | 0 | 0 in each | | | extracted core |
| Worst start and stop from the slot edges in the tx run (tx t_start_ns, t_stop_ns) | | 10.7, 3.3 ns | 12.9, 3.6 ns | 10.2, 3.0 ns | extracted core |
| Output in the tx run (tx vout_pp_mv, weakest burst) | | 656 mV | 591 mV | 704 mV | extracted core |
| Model start against the transistors, worst of two bursts (model start_err_pct) | at most 20% | 2.3% | 6.1% | 2.3% | model, extracted core |
| 32-bit pattern keyed wrongly by the model (model pattern_errors) | 0 | 0 | 0 | 0 | model, sequencer in Icarus |
| Sequencer testbench, failed checks of 1993 (rtl failures) | 0 | 0 | | | RTL in Icarus |
| Unknown outputs after reset, RTL and gates (rtl reset_unknowns) | 0 | 0 of 228 | | | Icarus |
| Violations after routing (flow route_violations) | 0 | 0 | | | OpenROAD flow |
| Worst setup or hold slack, 5% derate (flow slack_slow_ns, slack_fast_ns) | at least 0 ns | slow 0.245 ns, fast 0.074 ns | | | OpenROAD flow |
| Phase noise at 1 MHz, Leeson estimate (pnoise pn_1m_dbc) | at most -120 dBc/Hz, stretch | -129.2 dBc/Hz | | | extracted core, an estimate |

The phase noise is an estimate from .noise, because ngspice has no periodic noise analysis. The
stress row holds every thin-oxide device of the core and buffer to 1.65 V, the kit's gate-source
rating (SG13G2 Process Specification, sections 2.1 and 2.2), because at ff_hot an off device of
any static gate already carries the whole 1.32 V supply and its edges overshoot it. The junction
figure is reverse bias of the drains on the tank, which the same document rates at 12 V. The
five planted faults were caught in the same run (below, under Benches). The rtl and flow rows
simulate no corner and are printed under tt. signoff/pending, which CI prints, is empty: every
row of the specification is met.

The runs outside CI at the crossings of the supply, temperature and passive ranges are in
doc/crossings.rst, from one run of `make crossings` at commit 6875231, with burst at the code its
own search finds. No row was missed there, the trimmed code stays between 3 and 12, and the
worst stress figure is 1.48 V.

![Differential antenna voltage keying 1 0 1 1 1 0 at tt](doc/tx_tt.png)

The keyed output above is the tx record at tt from the same run, with the extracted core.

## Layout

![bk_osc layout](doc/bk_osc_layout.png)

layout/bk_osc.py draws the core with gdstk from the kit's PCells (made one at a time by KLayout
in layout/pcells.py); the capacitor bank is drawn in layout/bank.py. The core is 186.7 um by
241.9 um (45,149 um2). The tank axis is vertical: TP is on the left and TN on the right, both on
TopMetal1. The cross-coupled pair is an ABBA quad with end dummies, the tail mirror's eight units
are interdigitated with the reference diode, the kick and its dummy mirror each other under the
tank straps, and the bank is drawn as two mirrored columns with the switches on the axis. The
four 5 pF NBIAS capacitors sit on either side, since a single MIM device may hold at most
5625 um2 (rule MIM.g).

The script also measures two rules on the GDS it writes, with layout/rules.py: the farthest N+
point from a substrate tie is 7.8 um (LU.b allows 20 um), and the least space beside a wide line
is 0.30 um on Metal2, 0.06 um above its 0.24 um rule.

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
(signoff/beaconkeyer.toml for every transistor row, signoff/bk_osc.toml for the drawn core's DRC,
LVS and start-up):

    make test

The crossings, outside CI (about 15 minutes on 8 cores), write doc/crossings.rst:

    make crossings

Both commands install the Python packages the project imports (gdstk among them) and build the
sequencer's cosimulation image, its standard-cell netlist, the core's GDS and the envelope
model (OpenVAF, for a generic CPU) from source. `make plots` redraws the datasheet's curves from
the last `make test` run. `.ci/run` adds the system packages
and runs `make test`.

## Blocks

| Block | File | Ports |
|---|---|---|
| bk_tail | ip/bk_tail.sp | VDDA VSS IREF KEY TAIL NBIAS KEYD |
| bk_pair | ip/bk_pair.sp | TP TN TAIL VSS |
| bk_bank | ip/bk_bank.sp | VDDA VSS TP TN TUNE3 TUNE2 TUNE1 TUNE0 |
| bk_kick | ip/bk_kick.sp | VDDA VSS KEYD TP TN |
| bk_osc | ip/bk_osc.sp | VDDA VSS IREF KEY TUNE3 TUNE2 TUNE1 TUNE0 TP TN NBIAS KEYD |
| bk_coil | ip/bk_coil.sp | TP TN CT (a lumped model of the off-core coil) |
| bk_buf | ip/bk_buf.sp | VDDA VSS TP TN NBIAS KEYD OUTP OUTN |
| bk_tx | ip/bk_tx.sp | VDDA VSS IREF KEY TUNE3 TUNE2 TUNE1 TUNE0 OUTP OUTN |
| bk_seq | rtl/bk_seq.sv | CLK EN PAT[31:0] KEY |
| envelope model of bk_tx | model/bk_tx.va | KEY VDDA VSS ENV OUT |

The schematic MOS devices leave as, ad, ps and pd at zero, so the kit model computes the junction
areas from the width and finger count; the extracted core carries the drawn areas. First-cut sizes come from the gm/ID tables that
gmid/sweep.py generates from kit sweeps at the three corners.

With EN rising between CLK rises e0 and e1, the synchroniser is through at e2 and PAT[0] is keyed
at e3. Bit k occupies e(3+k) to e(4+k), and the pattern repeats every 32 bits. EN low clears the
sequencer at once.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| burst | command: the code search, then bk_osc, bk_buf and bk_coil on separate supplies, keyed once for 400 ns | code, f_code_mhz, vout_pp_mv, t_start_ns, t_stop_ns, t_ring_ns, f_mhz, h2_dbc, amp_tank_mv, tail_ma, tail_step_pct, sink_margin_mv, stress_v, junction_v |
| trim | bk_tx at each of the 16 codes | f_err_pct, code, f_code0_mhz, f_code15_mhz, f_step_pct |
| push | bk_tx at code 7 at 1.08, 1.2 and 1.32 V | push_pct |
| power | command: bk_tx keyed 1 then 0 on VDDA, bk_seq as kit cells on VDDD, summed | p_on_mw, i_off_ua and their parts |
| tx | command: the code search, then bk_seq through d_cosim keying bk_tx with 1 0 1 1 1 0 at 2 Mb/s | code, f_code_mhz, bit_errors (by the slot rule), vout_pp_mv, t_start_ns, t_stop_ns |
| pnoise | .noise of the core, loaded by bk_buf, at its keyed-on operating point, Leeson estimate with tail noise taken at the core's tail net; a transient started by the key edge and kick gives the amplitude | pn_1m_dbc (an estimate) |
| model | command: the code search, core and buffer block benches that fit the envelope model, a bk_tx run keyed 1 0 1 against the model, and the model keyed by bk_seq with 32 bits | start_err_pct, pattern_errors, the fitted constants, both supply currents |
| rtl | command: Icarus, the self-checking testbench around a reference model and the reset test on the RTL and the gate netlist | failures, reset_unknowns |
| flow | command: bk_seq through the kit's stock OpenROAD flow at the slow and fast corners | route_violations, slack_slow_ns, slack_fast_ns |
| core (signoff/bk_osc.toml) | command: the code search, then the extracted bk_osc on bk_coil, loaded by bk_buf, keyed once | code, t_start_ns, amp_tank_mv, f_mhz |

burst, tx, core and model find the corner's own trim code first. The search is a four-bit
successive approximation on the carrier, run in the bench's own circuit (so a mismatch sample
searches its own devices) with the trim bench's key and window, and it picks the code nearest
433 MHz as the trim bench does.

The post steps share one measurement module, beaconkeyer/measure.py, tested in tests/ on
synthetic records that tests/cases/make_cases.py writes. burst takes the tail current from the
core's pin currents and the stress from the voltage of every node of a thin-oxide device, so both
hold on the extracted core. tx keys a slot right only if a 1 holds 90% of its burst's steady
level from 40 ns after its slot edge to the slot's end, and a 0 after a 1 stays below 10% from
40 ns after its edge, besides the decision from the middle of the slot. The planted faults are
patches in tests/faults/ that the sign-off applies to a copy of the project: three in circuits
(buffer_bias_unkeyed fails i_off, coupling_cap_slip fails vout_pp, and sink_width_slip, buffer
sinks drawn a tenth as wide, fails the model's model_pattern), one in the layout
(pair_cross_coupling, the pair's gates both drawn to the TP drain, caught by LVS) and one in the
logic (seq_sync_one_flop, the key register enabled from the first synchroniser flop, caught by
rtl_bench).

The design review of the plan is kept in doc/design_review.rst and the failures met while
building in doc/failures.rst.
