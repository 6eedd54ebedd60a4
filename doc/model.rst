Envelope model
==============

model/bk_tx.va is a Verilog-A model of the bk_tx macro for records too long for transistors, such
as the whole 32-bit pattern. It turns the key into the differential output envelope and the VDDA
current. It holds no event, timer, transition or initial step, so OpenVAF compiles it
(``make va`` writes build/va/bk_tx.osdi for a generic CPU) and ngspice integrates it like any
other device. Its constants are fitted at each corner by the model bench
(``python3 -m beaconkeyer.model``) from block benches of the oscillator core and of the buffer,
and the same bench holds the model against the transistors.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - KEY
     - input
     - key at the macro's KEY pin, high above VDDA/2; draws no current
   * - VDDA
     - supply
     - draws the macro's supply current
   * - VSS
     - ground
     - reference of every port
   * - ENV
     - output
     - envelope of OUTP - OUTN across 74 ohm, differential peak (V), half the peak-to-peak swing
   * - OUT
     - output
     - ENV times a sine at the carrier; it is resolved only where the time step is held below a
       tenth of the carrier period

In an ngspice deck the model is an N device whose model type is the module name::

   .model envmod bk_tx amp=0.864 kick=0.262 ...
   nenv key vdda 0 env out envmod

signoff loads the compiled model through ``osdi`` under ``[spice]`` in signoff/beaconkeyer.toml.
A plain deck loads it with ``pre_osdi build/va/bk_tx.osdi`` in its control block.

Equations
---------

The key at the pin is first made continuous. With :math:`v_k` the key and :math:`V_{DD}` the
voltage across VDDA and VSS,

.. math::

   k_{in} = \tfrac12 \left(1 + \tanh \frac{v_k - V_{DD}/2}{w_k}\right), \qquad
   \tau_k \frac{dk}{dt} = k_{in} - k, \qquad
   \tau_{kick} \frac{dl}{dt} = k - l .

The difference :math:`r = \max(k - l, 0)` is positive for about :math:`\tau_{kick}` after each
rising key edge and zero otherwise. The tank envelope :math:`A` (differential peak across TP and
TN) grows as a logistic while the key is high, rings down while it is low, and is pulled up to the
kick level on every rising edge:

.. math::

   \frac{dA}{dt} = k \, \frac{A (1 - A/A_{ss})}{\tau_g}
                 - (1 - k) \frac{A}{\tau_d}
                 + \frac{g_{kick}}{\tau_{kick}} \, r \, \max(A_{kick} - A, 0) .

Each rising edge leaves :math:`e^{-g_{kick}}` of the gap to the kick level, however long the key
was low before it. The kick term is zero while the envelope is above the kick level, so it never
sets a floor under a falling envelope. The buffer's keying :math:`b` follows the smoothed key,
and the output is the keyed buffer's saturating transfer plus the leak through the off followers:

.. math::

   \tau_b \frac{db}{dt} = k - b, \qquad
   E = b \, \frac{G A}{\left(1 + (G A / E_{sat})^n\right)^{1/n}} + (1 - b) \, g_{leak} A, \qquad
   I_{VDDA} = I_{off} + (I_{on} - I_{off}) \, b .

With the key low the operating point is :math:`A = 0`, :math:`b = 0` and the off current.
A run must start with the key low, because with the key high at the operating point the
envelope rests at :math:`A = 0`, where the logistic never grows. .ic and .nodeset can't reach the
model's internal states.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Fitted from
   * - freq
     - carrier frequency, used by OUT only
     - core bench, zero crossings of TP - TN in the steady window
   * - amp
     - steady tank envelope :math:`A_{ss}`, differential peak
     - core bench, median of the tank envelope in the steady window
   * - kick
     - tank envelope :math:`A_{kick}` that the kick leaves at a rising key
     - core bench, logistic fit of the output's growth, its value at the key edge, scaled to the
       tank level
   * - tau_g
     - logistic growth constant
     - core bench, logistic fit of the output's growth
   * - tau_d
     - ring-down constant of the tank with the key low
     - core bench, exponential fit after the falling key
   * - gain, sat, knee
     - small-signal gain :math:`G`, saturation level :math:`E_{sat}` and knee :math:`n` of the keyed
       buffer
     - buffer bench, amplitude sweep
   * - leak
     - gain :math:`g_{leak}` through the off buffer
     - buffer bench, output over tank envelope with the key low
   * - tau_b
     - buffer switching constant
     - buffer bench, supply current at the key edges
   * - i_on, i_off
     - VDDA current keyed on and keyed off
     - core bench plus buffer bench
   * - key_width, key_tau
     - key smoothing, 20 mV and 50 ps
     - fixed
   * - kick_tau, kick_gain
     - kick window, 0.2 ns, and its strength, 10
     - fixed

Block benches
-------------

Each bench is a plain deck under benches/ (model_core.sp, model_buffer.sp, model_compare.sp and
model_pattern.sp), which beaconkeyer/model.py runs through spice.bench_deck at the corner's code.
The script puts in only what the fits give: the carrier and drive of the buffer deck, and the model
card of the compare and pattern decks.

The core bench is bk_osc (extracted) on bk_coil, loaded by bk_buf and the 74 ohm antenna with the
same wire loads as bk_tx. A kit sg13g2_buf_4 keys it high from 10 ns to 310 ns through 50 ohm. The
time step is held to 20 ps from 9.5 ns, and the record ends at 345 ns, once the tank has rung down.
The steady levels are read from 150 ns after the key edge, as in the compare deck, because the
class-AB buffer's output starts about 6% above its steady level and settles over that time.
The tank and output envelopes are the peaks of TP - TN and OUTP - OUTN in each half carrier
period. The logistic is fitted to the output, as a straight line through the logit
:math:`\ln(E/(E_{ss} - E))` over 20% to 90% of the output's steady level, and its value at the key
edge, as a fraction of that level, is carried to the tank level as the kick. The class-AB buffer's
output reaches 90% while the tank is near 80% of its own level, so a fit on the tank would start
the model late (doc/failures.rst). The fit runs up to 90%, where the start is read, because the
output rises fast to about 70% behind the kick and the buffer's turn-on and then grows with the
tank, so a fit that stopped at 80% followed the fast part and started the model early. The ring-down is fitted to the tank through :math:`\ln A` from
80% down to 5%. The core's supply current is the sum of its VDDA and coil tap currents, on in the
steady window and off before the key edge.

The buffer bench is bk_buf alone with the antenna. NBIAS comes from a kit sg13_lv_nmos of the
tail's 6u/0.25u unit, diode-connected at 100 uA, through the core's own 1 kohm and 20 pF filter,
which also feeds the sink gates through their bias resistors. TP and TN are driven
differentially about VDDA through 50 ohm at the fitted carrier, and KEYD comes from a kit buffer.
The drive holds the steady tank level while the key is high from 40 ns to 100 ns, which gives the
on current and the switching constant, and stays on with the key low, which gives the leak and
the off current. It then sweeps geometrically from 1.25% to 125% of the tank level under the key.
The gain is taken from the pairs whose output is below 30% of the largest, and the saturation
level and knee from a least-squares grid over all pairs. The switching constant is the mean of
the times from each key edge to 90% (rising) and 10% (falling) of the on current, each divided by
ln 10.

None of these benches is the burst that the model is compared with.

Comparison
----------

Every run starts with the search for the corner's trimmed code (beaconkeyer/trimsearch.py), and
every deck runs at that code. The compare deck keys bk_tx from a kit buffer with six 500 ns slots
from 20 ns, 0 0 1 1 0 1, and places the model on its own supply on the same KEY node. The first
burst follows a run of zeros and the second a run of ones, so neither starts from the state in
which the core bench starts. The record is cut 60 ns after the second rising edge.

For each burst the start is the time from the key edge to 90% of the steady level, read from ENV
and from the envelope of the transistors' output, which takes its peak every half carrier period.
With one peak a period, the crossing moved by up to 0.5 ns with the phase of the windows against
the key edge. The steady level is the median from 150 ns after the first burst's rising edge to
5 ns before its falling edge, and both bursts are read against it, because the steady level does
not depend on what a burst follows (at tt the two bursts held 327.4 and 327.5 mV in a run at
commit 14e9c08 that kept the second one for 205 ns). start_err_pct is the worst relative
difference over both bursts. The supply currents of both are averaged over the same steady
window and from 100 ns after the first burst's falling edge to the second rising edge.

The compare deck limits the time step only where the carrier is measured. A step_bound device
(model/step_bound.va, compiled by ``make va``) on KEY holds the step to 50 ps through
``$bound_step`` while the key is high, and the step is left to the truncation error control while
the key is low, where only the mean supply current is read. ngspice keeps the tmax of a transient
for the whole run, and without any limit the run costs more, because the truncation error control
rejects about 30% of the steps it tries on the carrier. Run side by side at tt, the whole model
bench took 236 s of CPU at commit fa368c3 and 239 s with the former 1 0 1 comparison at commit
11eeb07.

The pattern deck keys the model alone from bk_seq in Icarus through d_cosim, as the tx bench does,
with the fixed pattern that its abridge line wires to PAT[31:0] (PAT[0] first)::

   1 0 1 1 1 0 0 0  1 0 1 0 0 1 1 1  1 1 0 0 0 0 0 1  1 0 1 0 1 1 0 0

pattern_errors counts the slots of one whole pattern period keyed wrongly under the slot rule of
the tx bench (measure.keyed_slots, with the same 75 mV threshold).

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - model_start
     - model.start_err_pct
     - at most 20%
   * - model_pattern
     - model.pattern_errors
     - 0

The planted fault key_load_slip (tests/faults/key_load_slip.patch) writes the estimated wire load
on BUFKEY in bk_tx as 20 pF instead of 20 fF. The block benches, which wire the cells themselves,
fit the model as before, while the buffer of bk_tx in the compare deck turns on late, which
moves the start of every burst, and model_start is missed.

Results
-------

The figures below are from the model bench of the clean-clone run of ``.ci/run`` at commit
83037ec, once for each corner. The core and the buffer are extracted and the coil is schematic.
Envelopes are differential peaks.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Trimmed code, carrier at the search (code, f_code_mhz)
     - 7, 432.55 MHz
     - 3, 434.94 MHz
     - 11, 433.25 MHz
   * - Carrier in the core bench (f_mhz)
     - 432.87 MHz
     - 435.32 MHz
     - 433.54 MHz
   * - Steady tank envelope (amp_mv)
     - 838 mV
     - 755 mV
     - 916 mV
   * - Kick level (kick_mv)
     - 345 mV
     - 257 mV
     - 400 mV
   * - Growth constant (tau_g_ns)
     - 5.04 ns
     - 5.01 ns
     - 4.89 ns
   * - Ring-down constant (tau_d_ns)
     - 6.88 ns
     - 6.93 ns
     - 6.76 ns
   * - Buffer gain, saturation, knee (gain, sat_mv, knee)
     - 0.508, 1312 mV, 2.60
     - 0.535, 1038 mV, 2.85
     - 0.466, 729 mV, 3.25
   * - Leak gain, switching constant (leak, tau_b_ns)
     - 0.00154, 0.28 ns
     - 0.00184, 0.43 ns
     - 0.00178, 0.20 ns
   * - Steady output level, transistors and model
     - 415.4, 417.3 mV
     - 392.3, 394.6 mV
     - 405.6, 405.9 mV
   * - Output start after the run of zeros, transistors and model
     - 11.80, 12.83 ns (8.78%)
     - 14.44, 14.23 ns (1.51%)
     - 12.09, 11.50 ns (4.85%)
   * - Output start after the run of ones, transistors and model
     - 12.06, 12.83 ns (6.38%)
     - 14.39, 14.23 ns (1.16%)
     - 12.09, 11.50 ns (4.83%)
   * - Worst start error (start_err_pct), at most 20%
     - 8.78%
     - 1.51%
     - 4.85%
   * - Slots keyed wrongly by the model (pattern_errors), 0
     - 0
     - 0
     - 0
   * - VDDA current keyed on, model and transistors (i_on_model_ma, i_on_tx_ma)
     - 6.19, 6.11 mA
     - 5.65, 5.56 mA
     - 6.47, 6.38 mA
   * - VDDA current keyed off, model and transistors (i_off_model_ua, i_off_tx_ua)
     - 6.51, 7.94 uA
     - 8.18, 5.75 uA
     - 13.65, 14.75 uA

At tt the model starts 1.03 ns late after the run of zeros, the most of any corner, and at
ss_cold and ff_hot 0.2 to 0.6 ns early. At 599e6d9, before the buffer's edges were mended and
with the growth fitted up to 80%, the model was 12.3% late at ff_hot; doc/failures.rst (Model
late with a growth fit up to 90%, Model early once the buffer's edges were mended) gives the
steps between. A core bench keyed after 1 us of idle gave the same fit to four digits as one
keyed after 10 ns (one run at ff_hot at an earlier commit, not kept), so the idle state before a
burst does not move the fit.

The model's on current is the sum of the core's and the buffer's from their own benches, which
is why it differs from that of bk_tx, by up to 1.6% (ss_cold). Its off current is the core's and
the buffer's with the key low in their own benches, 1.1 to 2.4 uA from that of bk_tx.

The transistors start within 0.26 ns of each other after a run of zeros and after a run of ones
(tt), and neither is the earlier at every corner. The model has no memory of the pattern beyond
the tank envelope, which has rung down after one 500 ns slot, so it starts both bursts alike.

In the same run, the planted fault key_load_slip (the BUFKEY wire load of bk_tx written 20 pF)
left the block benches' fits as they were and made the bursts of bk_tx start late at tt and
ss_cold: start_err_pct was 22.7% at tt, 47.0% at ss_cold and 5.6% at ff_hot, and model_start
was missed.

scripts/plot_model.py draws the output envelope of the transistors and of the model about each
rising key edge from the start.txt that the bench writes in its run folder. The plot below is from
the tt run above, drawn by ``make plots`` (``PYTHONPATH=. python3 scripts/plot_model.py
RUN/spec/model/tt doc/model_start.png``, where RUN is that run's output folder). The transistors' envelope is the peak of each half carrier period, joined by straight
lines, and is held at its last sample before each key edge.

.. image:: model_start.png
