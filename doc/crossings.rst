Crossings
=========

The shortest bench of each block (burst for the oscillator and buffer, trim for the capacitor
bank) at the crossings of the specification's supply, temperature and passive ranges that the
sign-off corners leave out. These runs are made by ``make crossings`` outside CI, with the
corners of signoff/crossings/crossings.toml, and each figure below is signoff's own. bk_osc is
simulated as extracted from its layout and the buffer and coil as schematic, which is why signoff
calls each row "met on the schematic".
burst runs at the fixed code of its deck and trim at every code.
The figures below are from one run of ``make crossings`` on commit 6d17001.

ss_hot_low
----------

Ss devices, 1.08 V, 105 C, wcs passives.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Rows
   * - burst
     - vout_pp_mv 545.55, t_start_ns 14.064, t_stop_ns 1.663, f_mhz 414.4, h2_dbc -72.112, amp_tank_mv 718.86, tail_ma 0.75054, tail_step_pct 2.5663, sink_margin_mv 100.3, stress_v 1.4463, junction_v 1.4379
     - vout_pp met on the schematic (545.555 mV (at least 300)); t_start met on the schematic (14.0642 ns (at most 40)); t_stop met on the schematic (1.66302 ns (at most 40)); device_stress met on the schematic (1.44625 V (at most 1.65))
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
     - vout_pp_mv 656.42, t_start_ns 9.7291, t_stop_ns 2.2728, f_mhz 450.71, h2_dbc -68.457, amp_tank_mv 949.79, tail_ma 0.82817, tail_step_pct 1.4667, sink_margin_mv 145.4, stress_v 1.3586, junction_v 1.5582
     - vout_pp met on the schematic (656.416 mV (at least 300)); t_start met on the schematic (9.72914 ns (at most 40)); t_stop met on the schematic (2.27284 ns (at most 40)); device_stress met on the schematic (1.3586 V (at most 1.65))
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
     - vout_pp_mv 606.27, t_start_ns 10.55, t_stop_ns 2.308, f_mhz 454.73, h2_dbc -64.378, amp_tank_mv 840.77, tail_ma 0.70955, tail_step_pct -1.2916, sink_margin_mv 119.54, stress_v 1.4107, junction_v 1.501
     - vout_pp met on the schematic (606.27 mV (at least 300)); t_start met on the schematic (10.5505 ns (at most 40)); t_stop met on the schematic (2.30799 ns (at most 40)); device_stress met on the schematic (1.41075 V (at most 1.65))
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
     - vout_pp_mv 679.14, t_start_ns 9.6784, t_stop_ns 1.7338, f_mhz 412.83, h2_dbc -73.255, amp_tank_mv 869.32, tail_ma 0.90959, tail_step_pct -0.70864, sink_margin_mv 347.94, stress_v 1.4733, junction_v 1.7568
     - vout_pp met on the schematic (679.138 mV (at least 300)); t_start met on the schematic (9.67845 ns (at most 40)); t_stop met on the schematic (1.73384 ns (at most 40)); device_stress met on the schematic (1.47327 V (at most 1.65))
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
     - vout_pp_mv 657.23, t_start_ns 7.7552, t_stop_ns 2.4679, f_mhz 433.12, h2_dbc -66.734, amp_tank_mv 845.72, tail_ma 0.78997, tail_step_pct -4.7447, sink_margin_mv 247.34, stress_v 1.4446, junction_v 1.6248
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
     - vout_pp_mv 642.81, t_start_ns 10.747, t_stop_ns 1.708, f_mhz 431.64, h2_dbc -69.777, amp_tank_mv 873.6, tail_ma 0.83156, tail_step_pct -2.8216, sink_margin_mv 215.91, stress_v 1.4404, junction_v 1.6385
     - vout_pp met on the schematic (642.807 mV (at least 300)); t_start met on the schematic (10.747 ns (at most 40)); t_stop met on the schematic (1.70798 ns (at most 40)); device_stress met on the schematic (1.44041 V (at most 1.65))
   * - trim
     - f_err_pct 0.24786, code 7, f_code0_mhz 466.53, f_code15_mhz 399.88, f_step_pct 1.1784
     - carrier_trimmed met on the schematic (0.247862 % (at most 1))

Misses
------

No row was missed and every run finished.
