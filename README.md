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

The oscillator core bk_osc contains bk_tail, bk_pair, bk_kick and bk_bank. The analog macro
bk_tx adds bk_buf and the coil model and runs on VDDA. bk_seq runs on VDDD.

## Results

All figures are from the schematic (transistors, with estimated wire loads), because no block
is drawn yet. Each figure names the bench and figure that made it. Limits are those of the
specification.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Carrier error after trim (trim f_err_pct) | at most 1% | 0.03% (code 7) | 0.52% (code 3) | 0.21% (code 11) |
| Carrier at codes 0 and 15 (trim) | | 469.1, 399.9 MHz | 451.4, 382.9 MHz | 488.0, 418.1 MHz |
| Largest trim step (trim f_step_pct) | | 1.21% | 1.25% | 1.17% |
| Differential output (burst vout_pp_mv) | at least 300 mV pp | 657 | 566 | 731 |
| Key rise to 90% (burst t_start_ns) | at most 40 ns | 9.6 | 12.1 | 6.9 |
| Key fall to below 10% (burst t_stop_ns) | at most 40 ns | 1.7 | 1.8 | 2.6 |
| Carrier at code 7 (burst f_mhz) | | 432.8 MHz | 415.4 MHz | 451.4 MHz |
| Differential tank amplitude, peak (burst amp_tank_mv) | | 864 mV | 693 mV | 1052 mV |
| Tail current and its overshoot at the key edge (burst) | | 0.81 mA, 1.4% | 0.71 mA, -0.2% | 0.91 mA, 3.7% |
| Buffer sink drain margin at the negative peak (burst sink_margin_mv) | | 237 mV | 128 mV | 333 mV |
| Pushing over 1.08 to 1.32 V at code 7 (push push_pct) | at most 1% | 0.002% | 0.028% | not a row |
| Second harmonic, 10 mismatch samples (burst h2_dbc) | at most -30 dBc | worst -44.8 dBc | | |
| Power keyed on (power p_on_mw) | at most 16 mW | 11.94 mW | | |
| Current keyed off (power i_off_ua) | at most 10 uA | 0.26 uA | | |
| Six bits keyed wrongly (tx bit_errors) | 0 | 0 | 0 | 0 |
| Six bits, 4 mismatch samples (tx bit_errors) | 0 | 0 in each | | |
| Output in the tx run (tx vout_pp_mv, weakest burst) | | 657 mV | 566 mV | 731 mV |
| Phase noise at 1 MHz, Leeson estimate (pnoise pn_1m_dbc) | at most -120 dBc/Hz, stretch | -129.5 dBc/Hz | | |

Every figure above comes from one run of `make test` on a clean clone, that is `signoff run
signoff/beaconkeyer.toml` at the three corners of the locked limits, with the mismatch samples
at tt. The phase noise is an estimate from .noise, because ngspice has no periodic noise
analysis. The envelope model, the sequencer's logic bench and flow, and the layout are not
built yet, so their rows are open. Both planted circuit faults were caught in the same run.

![Differential antenna voltage keying 1 0 1 1 1 0 at tt](doc/tx_tt.png)

The keyed output above is the tx record at tt from the same run. Rows that are not met at every
corner, and every part not built yet, are listed in signoff/pending, which CI prints.

## Running it

The project needs `signoff`, the sign-off tool this machine provides, with ngspice 45 (with
d_cosim and Icarus's ivlng), Icarus Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`.
Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.

Main job, the whole transmitter keying 1 0 1 1 1 0 at typical, with a plot of the keyed output
in build/tx_tt.png:

    make tx

Tests, the measurement tests and `signoff run` on every configuration in signoff/:

    make test

Both commands install the Python packages the project imports and build the sequencer's
cosimulation image and standard-cell netlist from source. `.ci/run` adds the system packages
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

The MOS devices leave as, ad, ps and pd at zero, so the kit model computes the junction areas
from the width and finger count. First-cut sizes come from the gm/ID tables that
gmid/sweep.py generates from kit sweeps at the three corners.

With EN rising between CLK rises e0 and e1, the synchroniser is through at e2 and PAT[0] is keyed
at e3. Bit k occupies e(3+k) to e(4+k), and the pattern repeats every 32 bits. EN low clears the
sequencer at once.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| burst | bk_osc, bk_buf and bk_coil on separate supplies, keyed once for 400 ns | vout_pp_mv, t_start_ns, t_stop_ns, f_mhz, h2_dbc, amp_tank_mv, tail_ma, tail_overshoot_pct, sink_margin_mv |
| trim | bk_tx at each of the 16 codes | f_err_pct, code, f_code0_mhz, f_code15_mhz, f_step_pct |
| push | bk_tx at code 7 at 1.08, 1.2 and 1.32 V | push_pct |
| power | bk_tx keyed 1 then 0 on VDDA, bk_seq as kit cells on VDDD, summed | p_on_mw, i_off_ua and their parts |
| tx | bk_seq through d_cosim keying bk_tx with 1 0 1 1 1 0 at 2 Mb/s | bit_errors, vout_pp_mv |
| pnoise | .noise of the core at its operating point, Leeson estimate with tail noise | pn_1m_dbc (an estimate) |

The post steps share one measurement module, beaconkeyer/measure.py, tested in tests/ on
synthetic records that tests/cases/make_cases.py writes. Two planted circuit faults in
tests/faults/ are patches that the sign-off applies to a copy of the project.

The design review of the plan is kept in doc/design_review.rst and the failures met while
building in doc/failures.rst.
