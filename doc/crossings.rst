Crossings
=========

The shortest bench of each block (burst for the oscillator and buffer, trim for the capacitor
bank) at the crossings of the specification's supply, temperature and passive ranges that the
sign-off corners leave out. These runs are made by ``make crossings`` outside CI, with the
corners of signoff/crossings/crossings.toml, and each figure below is signoff's own. bk_osc and
bk_buf are simulated as extracted from their layouts and the coil as schematic, which is why
signoff calls each row "met on the schematic".
burst runs at the code that its own search finds, and trim at every code.
The figures below are from one run of ``make crossings`` on commit 95ad441 with uncommitted changes.

ss_hot_low
----------

Ss devices, 1.08 V, 105 C, wcs passives.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Rows
   * - burst
     - code 2, f_code_mhz 432.66, vout_pp_mv 703.76, t_start_ns 12.059, t_stop_ns 3.2677, t_ring_ns 15.894, f_mhz 432.49, h2_dbc -55.078, h3_dbc -38.707, amp_tank_mv 790.03, tail_ma 0.75109, tail_step_pct 3.7789, sink_margin_mv -10.367, follower_min_ma 0.090569, stress_v 1.1824, junction_v 1.4773, gate_bulk_v 1.4773, forward_v 0.1504, source_offset_mv 0.00342
     - vout_pp met on the schematic (703.757 mV (at least 300)); t_start met on the schematic (12.059 ns (at most 40)); t_stop met on the schematic (3.26774 ns (at most 40)); device_stress met on the schematic (1.18239 V (at most 1.65)); h3 met on the schematic (-38.7069 dBc (at most -30)); source_offset met on the schematic (0.00342 mV (at most 20))
   * - trim
     - f_err_pct 0.078561, code 2, f_code0_mhz 442.85, f_code15_mhz 379.18, f_step_pct 1.1795
     - carrier_trimmed met on the schematic (0.0785605 % (at most 1))

ff_hot_low
----------

Ff devices, 1.08 V, 105 C, bcs passives.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Rows
   * - burst
     - code 10, f_code_mhz 432.96, vout_pp_mv 739.6, t_start_ns 11.106, t_stop_ns 2.7149, t_ring_ns 15.826, f_mhz 432.77, h2_dbc -61.169, h3_dbc -36.87, amp_tank_mv 856.7, tail_ma 0.83001, tail_step_pct 0.29733, sink_margin_mv 56.034, follower_min_ma 0.068532, stress_v 1.1894, junction_v 1.5121, gate_bulk_v 1.5121, forward_v 0.13176, source_offset_mv 0.00068
     - vout_pp met on the schematic (739.595 mV (at least 300)); t_start met on the schematic (11.1057 ns (at most 40)); t_stop met on the schematic (2.7149 ns (at most 40)); device_stress met on the schematic (1.18936 V (at most 1.65)); h3 met on the schematic (-36.8703 dBc (at most -30)); source_offset met on the schematic (0.00068 mV (at most 20))
   * - trim
     - f_err_pct 0.0098224, code 10, f_code0_mhz 479.44, f_code15_mhz 414.33, f_step_pct 1.1121
     - carrier_trimmed met on the schematic (0.00982245 % (at most 1))

ss_cold_bcs
-----------

Ss devices, 1.08 V, -40 C, bcs passives.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Rows
   * - burst
     - code 11, f_code_mhz 431.91, vout_pp_mv 744.23, t_start_ns 11.501, t_stop_ns 2.0352, t_ring_ns 15.887, f_mhz 431.69, h2_dbc -61.009, h3_dbc -50.234, amp_tank_mv 748.93, tail_ma 0.70949, tail_step_pct -1.1283, sink_margin_mv 2.7939, follower_min_ma 0.032329, stress_v 1.2016, junction_v 1.4564, gate_bulk_v 1.4564, forward_v 0.26876, source_offset_mv 0.98677
     - vout_pp met on the schematic (744.23 mV (at least 300)); t_start met on the schematic (11.5014 ns (at most 40)); t_stop met on the schematic (2.03517 ns (at most 40)); device_stress met on the schematic (1.20159 V (at most 1.65)); h3 met on the schematic (-50.2337 dBc (at most -30)); source_offset met on the schematic (0.98677 mV (at most 20))
   * - trim
     - f_err_pct 0.25186, code 11, f_code0_mhz 483.65, f_code15_mhz 416.64, f_step_pct 1.1378
     - carrier_trimmed met on the schematic (0.251862 % (at most 1))

ff_hot_wcs
----------

Ff devices, 1.32 V, 105 C, wcs passives.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Rows
   * - burst
     - code 2, f_code_mhz 430.99, vout_pp_mv 938.51, t_start_ns 7.5272, t_stop_ns 3.1809, t_ring_ns 15.927, f_mhz 430.84, h2_dbc -56.12, h3_dbc -44.212, amp_tank_mv 951.52, tail_ma 0.90908, tail_step_pct 3.2267, sink_margin_mv 156.26, follower_min_ma 0.13195, stress_v 1.4672, junction_v 1.8017, gate_bulk_v 1.8017, forward_v 0.15364, source_offset_mv 0.00126
     - vout_pp met on the schematic (938.511 mV (at least 300)); t_start met on the schematic (7.5272 ns (at most 40)); t_stop met on the schematic (3.1809 ns (at most 40)); device_stress met on the schematic (1.46722 V (at most 1.65)); h3 met on the schematic (-44.2122 dBc (at most -30)); source_offset met on the schematic (0.00126 mV (at most 20))
   * - trim
     - f_err_pct 0.46385, code 2, f_code0_mhz 441.02, f_code15_mhz 378.38, f_step_pct 1.1612
     - carrier_trimmed met on the schematic (0.463851 % (at most 1))

tt_cold
-------

Tt devices, 1.2 V, -40 C, typical passives.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Rows
   * - burst
     - code 6, f_code_mhz 432.34, vout_pp_mv 936.2, t_start_ns 9.2549, t_stop_ns 3.2834, t_ring_ns 15.808, f_mhz 432.11, h2_dbc -60.206, h3_dbc -41.075, amp_tank_mv 844.53, tail_ma 0.79034, tail_step_pct -1.1661, sink_margin_mv 52.584, follower_min_ma 0.065029, stress_v 1.3248, junction_v 1.626, gate_bulk_v 1.626, forward_v 0.26382, source_offset_mv 0.00066
     - vout_pp met on the schematic (936.203 mV (at least 300)); t_start met on the schematic (9.25487 ns (at most 40)); t_stop met on the schematic (3.28341 ns (at most 40)); device_stress met on the schematic (1.32483 V (at most 1.65)); h3 met on the schematic (-41.0748 dBc (at most -30)); source_offset met on the schematic (0.00066 mV (at most 20))
   * - trim
     - f_err_pct 0.1525, code 6, f_code0_mhz 461.8, f_code15_mhz 396.68, f_step_pct 1.1552
     - carrier_trimmed met on the schematic (0.152499 % (at most 1))

tt_hot
------

Tt devices, 1.2 V, 105 C, typical passives.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Rows
   * - burst
     - code 6, f_code_mhz 431.09, vout_pp_mv 788.25, t_start_ns 9.4826, t_stop_ns 3.2756, t_ring_ns 15.777, f_mhz 430.9, h2_dbc -59.992, h3_dbc -42.502, amp_tank_mv 863.33, tail_ma 0.83185, tail_step_pct -0.84276, sink_margin_mv 94.207, follower_min_ma 0.090467, stress_v 1.3178, junction_v 1.6355, gate_bulk_v 1.6355, forward_v 0.17555, source_offset_mv 0.00074
     - vout_pp met on the schematic (788.25 mV (at least 300)); t_start met on the schematic (9.48257 ns (at most 40)); t_stop met on the schematic (3.27558 ns (at most 40)); device_stress met on the schematic (1.31785 V (at most 1.65)); h3 met on the schematic (-42.5024 dBc (at most -30)); source_offset met on the schematic (0.00074 mV (at most 20))
   * - trim
     - f_err_pct 0.44081, code 6, f_code0_mhz 460.21, f_code15_mhz 395.8, f_step_pct 1.1455
     - carrier_trimmed met on the schematic (0.440806 % (at most 1))

Misses
------

No row was missed and every run finished.
