Crossings
=========

The shortest bench of each block (burst for the oscillator and buffer, trim for the capacitor
bank, div for the divider) at the crossings of the specification's supply, temperature and
passive ranges that the
sign-off corners leave out. These runs are made by ``make crossings`` outside CI, with the
corners of signoff/crossings/crossings.toml, and each figure below is signoff's own. bk_osc and
bk_buf are simulated as extracted from their layouts and the coil as schematic, which is why
signoff calls each row "met on the schematic".
burst runs at the code that its own search finds, trim at every code, and div at the lowest and
highest five-bit codes.
The figures below are from one run of ``make crossings`` on commit 83037ec with uncommitted changes.

ss_hot_low
----------

Ss devices, 1.08 V, 105 C, wcs passives.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Rows
   * - burst
     - code 3, f_code_mhz 434.55, vout_pp_mv 679.2, t_start_ns 14.599, t_stop_ns 1.7086, t_ring_ns 15.991, f_mhz 434.27, h2_dbc -55.89, h3_dbc -37.313, overshoot_pct 0.7169, amp_tank_mv 772.37, tail_ma 0.75063, tail_step_pct 3.1765, buffer_ma 4.5063, buffer_step_pct -0.59084, sink_margin_mv 7.4495, follower_min_ma 0.103, stress_v 1.166, junction_v 1.4652, gate_bulk_v 1.4652, forward_v 0.16215, source_offset_mv 0.00271, hold_error_mv 2.7819, cm_step_mv 26.991
     - vout_pp met on the schematic (679.198 mV (at least 300)); t_start met on the schematic (14.5993 ns (at most 40)); t_stop met on the schematic (1.70857 ns (at most 40)); device_stress met on the schematic (1.16602 V (at most 1.65)); h3 met on the schematic (-37.3127 dBc (at most -30)); source_offset met on the schematic (0.00271 mV (at most 20)); cm_step met on the schematic (26.991 mV (at most 50))
   * - trim
     - f_err_pct 0.20655, code 3, f_code0_mhz 449.82, f_code15_mhz 382.37, f_step_pct 1.2329, f_fine_step_pct 0.43109, fine_ratio 0.47959, f_code0_57nh_mhz 461.61, f_code31_57nh_mhz 390.75, f_code0_60nh_mhz 449.82, f_code31_60nh_mhz 380.73, f_code0_63nh_mhz 438.86, f_code31_63nh_mhz 371.42, spare_high_pct 1.3541, spare_low_pct 10.814
     - carrier_trimmed met on the schematic (0.20655 % (at most 1)); range_high met on the schematic (1.35408 % (at least 0.6)); range_low met on the schematic (10.8139 % (at least 0.6))
   * - div
     - div_missed 0, div_on_ma 0.030233, div_off_na 0.94737, div_load_ff 3.2955, div_load_delta_ff 0.7177, antenna_off_dbc -48.924, div_stress_v 1.322
     - div_edges met on the schematic (0 (at most 0)); div_current_on met on the schematic (0.0302332 mA (at most 0.6)); div_current_off met on the schematic (0.947367 nA (at most 50)); div_load met on the schematic (3.29548 fF (at most 20)); div_load_shift met on the schematic (0.717701 fF (at most 1)); div_stress met on the schematic (1.32205 V (at most 1.65)); antenna_off met on the schematic (-48.9242 dBc (at most -40))

ff_hot_low
----------

Ff devices, 1.08 V, 105 C, bcs passives.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Rows
   * - burst
     - code 11, f_code_mhz 433.8, vout_pp_mv 707.05, t_start_ns 12.929, t_stop_ns 2.8446, t_ring_ns 15.201, f_mhz 433.52, h2_dbc -62.836, h3_dbc -34.461, overshoot_pct 1.1317, amp_tank_mv 829.19, tail_ma 0.83022, tail_step_pct 1.0353, buffer_ma 4.8508, buffer_step_pct 0.33178, sink_margin_mv 79.817, follower_min_ma 0.093194, stress_v 1.1755, junction_v 1.4947, gate_bulk_v 1.4947, forward_v 0.1544, source_offset_mv 0.00181, hold_error_mv 18.91, cm_step_mv 29.044
     - vout_pp met on the schematic (707.048 mV (at least 300)); t_start met on the schematic (12.9289 ns (at most 40)); t_stop met on the schematic (2.84464 ns (at most 40)); device_stress met on the schematic (1.17551 V (at most 1.65)); h3 met on the schematic (-34.4611 dBc (at most -30)); source_offset met on the schematic (0.00181 mV (at most 20)); cm_step met on the schematic (29.0438 mV (at most 50))
   * - trim
     - f_err_pct 0.056004, code 11, f_code0_mhz 486.54, f_code15_mhz 417.66, f_step_pct 1.1628, f_fine_step_pct 0.40377, fine_ratio 0.47659, f_code0_57nh_mhz 499.29, f_code31_57nh_mhz 426.91, f_code0_60nh_mhz 486.54, f_code31_60nh_mhz 415.98, f_code0_63nh_mhz 474.72, f_code31_63nh_mhz 405.83, spare_high_pct 9.6346, spare_low_pct 1.4265
     - carrier_trimmed met on the schematic (0.0560044 % (at most 1)); range_high met on the schematic (9.63457 % (at least 0.6)); range_low met on the schematic (1.42653 % (at least 0.6))
   * - div
     - div_missed 0, div_on_ma 0.04495, div_off_na 24.47, div_load_ff 3.208, div_load_delta_ff 0.50218, antenna_off_dbc -48.068, div_stress_v 1.2734
     - div_edges met on the schematic (0 (at most 0)); div_current_on met on the schematic (0.0449497 mA (at most 0.6)); div_current_off met on the schematic (24.4699 nA (at most 50)); div_load met on the schematic (3.20801 fF (at most 20)); div_load_shift met on the schematic (0.502182 fF (at most 1)); div_stress met on the schematic (1.27338 V (at most 1.65)); antenna_off met on the schematic (-48.0681 dBc (at most -40))

ss_cold_bcs
-----------

Ss devices, 1.08 V, -40 C, bcs passives.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Rows
   * - burst
     - code 12, f_code_mhz 432.17, vout_pp_mv 711.08, t_start_ns 13.568, t_stop_ns 1.634, t_ring_ns 15.774, f_mhz 431.87, h2_dbc -62.294, h3_dbc -41.772, overshoot_pct 0.89629, amp_tank_mv 723.74, tail_ma 0.70926, tail_step_pct -0.76162, buffer_ma 4.5198, buffer_step_pct -0.22682, sink_margin_mv 21.817, follower_min_ma 0.044354, stress_v 1.2042, junction_v 1.4398, gate_bulk_v 1.4398, forward_v 0.22115, source_offset_mv 0.45492, hold_error_mv 16.721, cm_step_mv 29.835
     - vout_pp met on the schematic (711.082 mV (at least 300)); t_start met on the schematic (13.568 ns (at most 40)); t_stop met on the schematic (1.63395 ns (at most 40)); device_stress met on the schematic (1.20416 V (at most 1.65)); h3 met on the schematic (-41.7722 dBc (at most -30)); source_offset met on the schematic (0.45492 mV (at most 20)); cm_step met on the schematic (29.8355 mV (at most 50))
   * - trim
     - f_err_pct 0.31896, code 12, f_code0_mhz 490.97, f_code15_mhz 420.02, f_step_pct 1.1898, f_fine_step_pct 0.41267, fine_ratio 0.47712, f_code0_57nh_mhz 503.82, f_code31_57nh_mhz 429.28, f_code0_60nh_mhz 490.97, f_code31_60nh_mhz 418.3, f_code0_63nh_mhz 479.05, f_code31_63nh_mhz 408.1, spare_high_pct 10.634, spare_low_pct 0.86574
     - carrier_trimmed met on the schematic (0.31896 % (at most 1)); range_high met on the schematic (10.6342 % (at least 0.6)); range_low met on the schematic (0.865735 % (at least 0.6))
   * - div
     - div_missed 0, div_on_ma 0.028743, div_off_na 0.026759, div_load_ff 2.9369, div_load_delta_ff 0.47626, antenna_off_dbc -51.752, div_stress_v 1.359
     - div_edges met on the schematic (0 (at most 0)); div_current_on met on the schematic (0.0287434 mA (at most 0.6)); div_current_off met on the schematic (0.0267594 nA (at most 50)); div_load met on the schematic (2.93694 fF (at most 20)); div_load_shift met on the schematic (0.47626 fF (at most 1)); div_stress met on the schematic (1.35904 V (at most 1.65)); antenna_off met on the schematic (-51.752 dBc (at most -40))

ff_hot_wcs
----------

Ff devices, 1.32 V, 105 C, wcs passives.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Rows
   * - burst
     - code 3, f_code_mhz 432.86, vout_pp_mv 899, t_start_ns 11.475, t_stop_ns 2.4868, t_ring_ns 16.03, f_mhz 432.61, h2_dbc -56.996, h3_dbc -38.262, overshoot_pct 1.2246, amp_tank_mv 931.93, tail_ma 0.90887, tail_step_pct 1.2814, buffer_ma 5.8617, buffer_step_pct 0.023812, sink_margin_mv 183.6, follower_min_ma 0.15399, stress_v 1.4742, junction_v 1.7876, gate_bulk_v 1.7876, forward_v 0.20127, source_offset_mv 0.00189, hold_error_mv 26.852, cm_step_mv 44.569
     - vout_pp met on the schematic (899 mV (at least 300)); t_start met on the schematic (11.4751 ns (at most 40)); t_stop met on the schematic (2.48683 ns (at most 40)); device_stress met on the schematic (1.47419 V (at most 1.65)); h3 met on the schematic (-38.2624 dBc (at most -30)); source_offset met on the schematic (0.00189 mV (at most 20)); cm_step met on the schematic (44.569 mV (at most 50))
   * - trim
     - f_err_pct 0.1816, code 3, f_code0_mhz 447.88, f_code15_mhz 381.57, f_step_pct 1.2167, f_fine_step_pct 0.42715, fine_ratio 0.48179, f_code0_57nh_mhz 459.63, f_code31_57nh_mhz 389.95, f_code0_60nh_mhz 447.88, f_code31_60nh_mhz 379.95, f_code0_63nh_mhz 436.99, f_code31_63nh_mhz 370.66, spare_high_pct 0.92043, spare_low_pct 11.041
     - carrier_trimmed met on the schematic (0.181602 % (at most 1)); range_high met on the schematic (0.920432 % (at least 0.6)); range_low met on the schematic (11.0406 % (at least 0.6))
   * - div
     - div_missed 0, div_on_ma 0.074017, div_off_na 28.234, div_load_ff 3.3697, div_load_delta_ff 0.77216, antenna_off_dbc -50.995, div_stress_v 1.5116
     - div_edges met on the schematic (0 (at most 0)); div_current_on met on the schematic (0.0740166 mA (at most 0.6)); div_current_off met on the schematic (28.2342 nA (at most 50)); div_load met on the schematic (3.36965 fF (at most 20)); div_load_shift met on the schematic (0.772156 fF (at most 1)); div_stress met on the schematic (1.51156 V (at most 1.65)); antenna_off met on the schematic (-50.995 dBc (at most -40))

tt_cold
-------

Tt devices, 1.2 V, -40 C, typical passives.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Rows
   * - burst
     - code 7, f_code_mhz 433.61, vout_pp_mv 904.12, t_start_ns 11.388, t_stop_ns 3.0481, t_ring_ns 15.736, f_mhz 433.34, h2_dbc -61.112, h3_dbc -43.476, overshoot_pct 1.2092, amp_tank_mv 829.75, tail_ma 0.78987, tail_step_pct -2.6584, buffer_ma 5.5772, buffer_step_pct 0.15371, sink_margin_mv 70.807, follower_min_ma 0.079789, stress_v 1.3292, junction_v 1.6139, gate_bulk_v 1.6139, forward_v 0.24304, source_offset_mv 0.00177, hold_error_mv 22.621, cm_step_mv 39.629
     - vout_pp met on the schematic (904.117 mV (at least 300)); t_start met on the schematic (11.3876 ns (at most 40)); t_stop met on the schematic (3.04812 ns (at most 40)); device_stress met on the schematic (1.32923 V (at most 1.65)); h3 met on the schematic (-43.4757 dBc (at most -30)); source_offset met on the schematic (0.00177 mV (at most 20)); cm_step met on the schematic (39.629 mV (at most 50))
   * - trim
     - f_err_pct 0.0036705, code 7, f_code0_mhz 468.93, f_code15_mhz 399.96, f_step_pct 1.2067, f_fine_step_pct 0.42246, fine_ratio 0.47819, f_code0_57nh_mhz 481.21, f_code31_57nh_mhz 408.74, f_code0_60nh_mhz 468.93, f_code31_60nh_mhz 398.27, f_code0_63nh_mhz 457.53, f_code31_63nh_mhz 388.55, spare_high_pct 5.6644, spare_low_pct 5.9344
     - carrier_trimmed met on the schematic (0.00367051 % (at most 1)); range_high met on the schematic (5.66441 % (at least 0.6)); range_low met on the schematic (5.93439 % (at least 0.6))
   * - div
     - div_missed 0, div_on_ma 0.036882, div_off_na 0.14509, div_load_ff 3.1963, div_load_delta_ff 0.74973, antenna_off_dbc -54.391, div_stress_v 1.5115
     - div_edges met on the schematic (0 (at most 0)); div_current_on met on the schematic (0.0368816 mA (at most 0.6)); div_current_off met on the schematic (0.145094 nA (at most 50)); div_load met on the schematic (3.19633 fF (at most 20)); div_load_shift met on the schematic (0.749733 fF (at most 1)); div_stress met on the schematic (1.51153 V (at most 1.65)); antenna_off met on the schematic (-54.3906 dBc (at most -40))

tt_hot
------

Tt devices, 1.2 V, 105 C, typical passives.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Rows
   * - burst
     - code 7, f_code_mhz 432.38, vout_pp_mv 756.26, t_start_ns 12.074, t_stop_ns 3.0029, t_ring_ns 15.574, f_mhz 432.12, h2_dbc -61.396, h3_dbc -38.534, overshoot_pct 1.147, amp_tank_mv 840.66, tail_ma 0.83181, tail_step_pct -2.2279, buffer_ma 5.0368, buffer_step_pct 0.29178, sink_margin_mv 116.42, follower_min_ma 0.11443, stress_v 1.3135, junction_v 1.6202, gate_bulk_v 1.6202, forward_v 0.1841, source_offset_mv 0.00183, hold_error_mv 11.69, cm_step_mv 38.131
     - vout_pp met on the schematic (756.265 mV (at least 300)); t_start met on the schematic (12.0739 ns (at most 40)); t_stop met on the schematic (3.00294 ns (at most 40)); device_stress met on the schematic (1.31354 V (at most 1.65)); h3 met on the schematic (-38.5343 dBc (at most -30)); source_offset met on the schematic (0.00183 mV (at most 20)); cm_step met on the schematic (38.1313 mV (at most 50))
   * - trim
     - f_err_pct 0.2797, code 7, f_code0_mhz 467.26, f_code15_mhz 399.07, f_step_pct 1.1985, f_fine_step_pct 0.41822, fine_ratio 0.4779, f_code0_57nh_mhz 479.5, f_code31_57nh_mhz 407.86, f_code0_60nh_mhz 467.26, f_code31_60nh_mhz 397.4, f_code0_63nh_mhz 455.89, f_code31_63nh_mhz 387.7, spare_high_pct 5.287, spare_low_pct 6.165
     - carrier_trimmed met on the schematic (0.279699 % (at most 1)); range_high met on the schematic (5.28695 % (at least 0.6)); range_low met on the schematic (6.16502 % (at least 0.6))
   * - div
     - div_missed 0, div_on_ma 0.045066, div_off_na 5.494, div_load_ff 3.275, div_load_delta_ff 0.66754, antenna_off_dbc -50.188, div_stress_v 1.4385
     - div_edges met on the schematic (0 (at most 0)); div_current_on met on the schematic (0.0450659 mA (at most 0.6)); div_current_off met on the schematic (5.49398 nA (at most 50)); div_load met on the schematic (3.27504 fF (at most 20)); div_load_shift met on the schematic (0.667536 fF (at most 1)); div_stress met on the schematic (1.43852 V (at most 1.65)); antenna_off met on the schematic (-50.1875 dBc (at most -40))

Misses
------

No row was missed and every run finished.
