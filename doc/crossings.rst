Crossings
=========

The shortest bench of each block (burst for the oscillator and buffer, trim for the capacitor
bank) at the crossings of the specification's supply, temperature and passive ranges that the
sign-off corners leave out. These runs are made by ``make crossings`` outside CI, with the
corners of signoff/crossings/crossings.toml, and each figure below is signoff's own. bk_osc is
simulated as extracted from its layout and the buffer and coil as schematic, which is why signoff
calls each row "met on the schematic".
burst runs at the code that its own search finds, and trim at every code.
The figures below are from one run of ``make crossings`` on commit 6875231.

ss_hot_low
----------

Ss devices, 1.08 V, 105 C, wcs passives.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Rows
   * - burst
     - code 3, f_code_mhz 433.45, vout_pp_mv 579.85, t_start_ns 13.193, t_stop_ns 1.6634, t_ring_ns 16.007, f_mhz 433.15, h2_dbc -62.357, amp_tank_mv 797.28, tail_ma 0.75047, tail_step_pct 2.8197, sink_margin_mv 97.197, stress_v 1.4849, junction_v 1.4782
     - vout_pp met on the schematic (579.851 mV (at least 300)); t_start met on the schematic (13.1932 ns (at most 40)); t_stop met on the schematic (1.66337 ns (at most 40)); device_stress met on the schematic (1.48487 V (at most 1.65))
   * - trim
     - f_err_pct 0.10514, code 3, f_code0_mhz 448.94, f_code15_mhz 383.07, f_step_pct 1.2112
     - carrier_trimmed met on the schematic (0.105137 % (at most 1))

ff_hot_low
----------

Ff devices, 1.08 V, 105 C, bcs passives.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Rows
   * - burst
     - code 11, f_code_mhz 433.81, vout_pp_mv 631.25, t_start_ns 10.841, t_stop_ns 2.0626, t_ring_ns 15.37, f_mhz 433.53, h2_dbc -72.725, amp_tank_mv 871.06, tail_ma 0.82966, tail_step_pct 1.5516, sink_margin_mv 146.94, stress_v 1.213, junction_v 1.5181
     - vout_pp met on the schematic (631.246 mV (at least 300)); t_start met on the schematic (10.8414 ns (at most 40)); t_stop met on the schematic (2.06258 ns (at most 40)); device_stress met on the schematic (1.21298 V (at most 1.65))
   * - trim
     - f_err_pct 0.18733, code 11, f_code0_mhz 485.85, f_code15_mhz 418.55, f_step_pct 1.1408
     - carrier_trimmed met on the schematic (0.187333 % (at most 1))

ss_cold_bcs
-----------

Ss devices, 1.08 V, -40 C, bcs passives.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Rows
   * - burst
     - code 12, f_code_mhz 432.82, vout_pp_mv 578.76, t_start_ns 11.314, t_stop_ns 2.1419, t_ring_ns 15.447, f_mhz 432.51, h2_dbc -69.638, amp_tank_mv 748.98, tail_ma 0.7092, tail_step_pct -1.1768, sink_margin_mv 118.89, stress_v 1.3386, junction_v 1.4569
     - vout_pp met on the schematic (578.756 mV (at least 300)); t_start met on the schematic (11.3137 ns (at most 40)); t_stop met on the schematic (2.1419 ns (at most 40)); device_stress met on the schematic (1.33858 V (at most 1.65))
   * - trim
     - f_err_pct 0.041462, code 12, f_code0_mhz 491.28, f_code15_mhz 421.4, f_step_pct 1.1773
     - carrier_trimmed met on the schematic (0.0414618 % (at most 1))

ff_hot_wcs
----------

Ff devices, 1.32 V, 105 C, wcs passives.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Rows
   * - burst
     - code 3, f_code_mhz 431.53, vout_pp_mv 711.33, t_start_ns 8.4616, t_stop_ns 1.7968, t_ring_ns 15.889, f_mhz 431.25, h2_dbc -63.96, amp_tank_mv 956.19, tail_ma 0.90844, tail_step_pct 0.5281, sink_margin_mv 344.66, stress_v 1.4723, junction_v 1.8018
     - vout_pp met on the schematic (711.331 mV (at least 300)); t_start met on the schematic (8.4616 ns (at most 40)); t_stop met on the schematic (1.79684 ns (at most 40)); device_stress met on the schematic (1.47227 V (at most 1.65))
   * - trim
     - f_err_pct 0.33997, code 3, f_code0_mhz 446.73, f_code15_mhz 382.08, f_step_pct 1.1908
     - carrier_trimmed met on the schematic (0.339966 % (at most 1))

tt_cold
-------

Tt devices, 1.2 V, -40 C, typical passives.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Rows
   * - burst
     - code 7, f_code_mhz 433.42, vout_pp_mv 657.23, t_start_ns 7.7552, t_stop_ns 2.4679, t_ring_ns 15.809, f_mhz 433.12, h2_dbc -66.734, amp_tank_mv 845.72, tail_ma 0.78997, tail_step_pct -4.7447, sink_margin_mv 247.34, stress_v 1.4446, junction_v 1.6248
     - vout_pp met on the schematic (657.231 mV (at least 300)); t_start met on the schematic (7.75521 ns (at most 40)); t_stop met on the schematic (2.46789 ns (at most 40)); device_stress met on the schematic (1.44462 V (at most 1.65))
   * - trim
     - f_err_pct 0.096167, code 7, f_code0_mhz 468.61, f_code15_mhz 400.9, f_step_pct 1.1925
     - carrier_trimmed met on the schematic (0.0961672 % (at most 1))

tt_hot
------

Tt devices, 1.2 V, 105 C, typical passives.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Rows
   * - burst
     - code 7, f_code_mhz 431.93, vout_pp_mv 642.81, t_start_ns 10.747, t_stop_ns 1.708, t_ring_ns 15.955, f_mhz 431.64, h2_dbc -69.777, amp_tank_mv 873.6, tail_ma 0.83156, tail_step_pct -2.8216, sink_margin_mv 215.91, stress_v 1.4404, junction_v 1.6385
     - vout_pp met on the schematic (642.807 mV (at least 300)); t_start met on the schematic (10.747 ns (at most 40)); t_stop met on the schematic (1.70798 ns (at most 40)); device_stress met on the schematic (1.44041 V (at most 1.65))
   * - trim
     - f_err_pct 0.24786, code 7, f_code0_mhz 466.53, f_code15_mhz 399.88, f_step_pct 1.1784
     - carrier_trimmed met on the schematic (0.247862 % (at most 1))

Misses
------

No row was missed and every run finished.
