# Crossings

This file is written by `make crossings` (benches/crossings.py), which runs the trim, tune,
stab, pd and wake benches once at each crossing of the specification's ranges below, on the
netlists that `make` builds. A figure marked (miss) is outside its row. A failed run gives its
last message instead of figures.

| Crossing | MOS | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_low_wcs | ff | 1.08 V | 85 C | wcs |
| ff_hot_high | ff | 1.32 V | 85 C | typ |
| ss_hot_high | ss | 1.32 V | 85 C | typ |

| Bench | Crossing | Result | Figures | CPU s |
|---|---|---|---|---|
| trim | ss_cold_bcs | ran | bw_mhz 73.02, gain_db 11.41, peak_db 12.57, centre_ghz 2.439, dip_db 0, ripple_db 1.578, humps 1, code 34, highest_tried 37, bank 6, vtune_v 0.6188, iref_ua 19.02, muted_gain_db -27.14, mute_db 38.55, gnet1_code0_ms 2.686, gnet2_code0_ms 2.707, gnet1_trim_ms 0.7367, gnet2_trim_ms 0.7559, gnet1_plus2_ms 0.6419, gnet2_plus2_ms 0.6611, gnet_min_plus2_ms 0.6419, inphase_plus2_ms 0.5529, wire_ohm 0.055, wire_codes 2.194, code_spare 24.81, rounds 2, sweeps 40, cpu_s 33 | 33 |
| tune | ss_cold_bcs | ran | f_low_ghz 2.372, f_high_ghz 2.731, gap_mhz 0, bank0_low_ghz 2.646, bank0_high_ghz 2.726, bank1_low_ghz 2.603, bank1_high_ghz 2.731, bank2_low_ghz 2.571, bank2_high_ghz 2.684, bank3_low_ghz 2.503, bank3_high_ghz 2.643, bank4_low_ghz 2.467, bank4_high_ghz 2.597, bank5_low_ghz 2.434, bank5_high_ghz 2.536, bank6_low_ghz 2.401, bank6_high_ghz 2.499, bank7_low_ghz 2.372, bank7_high_ghz 2.466, bw_min_mhz 76.42, code 29, split_states 14, unstable_states 3, trim_sweeps 34, sweeps 568, cpu_s 401.5 | 402 |
| stab | ss_cold_bcs | ran | gnet_ms 0.6419, ring_ratio 0.01431, gnet1_ms 0.6419, gnet2_ms 0.6611, gnet1_trim_ms 0.7367, gnet2_trim_ms 0.7559, trim_code 34, code 36, beat_ns 19.37, early_ns 25.1, late_ns 65.1, window_ns 40, peak_mv 37.98, wrong_order_gnet_ms 0.2228, wrong_order_code 38, wrong_order_own_code 29, cpu_s 200.5 | 201 |
| pd | ss_cold_bcs | ran | ready_on_v 1.08, ivdda_on -0.007491, iiref_on 1.902e-05, biasen_off_v 1.495e-06, nt_off_v 3.895e-05, mute_off_v 1.08, ready_off_v 1.159e-09, ivdda_avg -1.193e-07, iiref_avg 5.029e-12, ivddd_avg -1.438e-10, viref_v 0.1109, ivdda_early -1.279e-07, ivdda_late -1.107e-07, ipd_ua 0.1193, ivdda_ua 0.1193, iiref_ua 5.029e-06, ivddd_ua 0.0001438, ipd_rise_ua -0.01719, ivdda_on_ma 7.491, iiref_on_ua 19.02, cpu_s 109.9 | 111 |
| wake | ss_cold_bcs | ran | t_us 1.311, ready_us 1.311, pon_mw 8.203, tail_ramp_pct 1.541 (miss), tail_step_pct 0.1879, out_step_mv 0.001668, out_quiet_mv 2.246e-08, gm_headroom_mv 52.57, code 34, cpu_s 349.7 | 351 |
| trim | ff_hot_low_wcs | ran | bw_mhz 86.35, gain_db 10.08, peak_db 11.32, centre_ghz 2.44, dip_db 0, ripple_db 1.649, humps 1, code 38, highest_tried 40, bank 1, vtune_v 0.7998, iref_ua 19.6, muted_gain_db -30.03, mute_db 40.1, gnet1_code0_ms 2.92, gnet2_code0_ms 2.819, gnet1_trim_ms 0.9447, gnet2_trim_ms 0.8419, gnet1_plus2_ms 0.8565, gnet2_plus2_ms 0.7537, gnet_min_plus2_ms 0.7537, inphase_plus2_ms 0.6778, wire_ohm 0.055, wire_codes 2.359, code_spare 20.64, rounds 2, sweeps 38, cpu_s 17.9 | 18 |
| tune | ff_hot_low_wcs | ran | f_low_ghz 2.176, f_high_ghz 2.532, gap_mhz 0, bank0_low_ghz 2.425, bank0_high_ghz 2.532, bank1_low_ghz 2.384, bank1_high_ghz 2.485, bank2_low_ghz 2.343, bank2_high_ghz 2.439, bank3_low_ghz 2.308, bank3_high_ghz 2.399, bank4_low_ghz 2.272, bank4_high_ghz 2.359, bank5_low_ghz 2.238, bank5_high_ghz 2.321, bank6_low_ghz 2.205, bank6_high_ghz 2.284, bank7_low_ghz 2.176, bank7_high_ghz 2.252, bw_min_mhz 90.45, code 32, split_states 0, unstable_states 0, trim_sweeps 37, sweeps 496, cpu_s 299.5 | 299 |
| stab | ff_hot_low_wcs | ran | gnet_ms 0.7537, ring_ratio 0.005798, gnet1_ms 0.8565, gnet2_ms 0.7537, gnet1_trim_ms 0.9447, gnet2_trim_ms 0.8419, trim_code 38, code 40, beat_ns 16.38, early_ns 25.1, late_ns 65.1, window_ns 40, peak_mv 36.9, wrong_order_gnet_ms 0.2987, wrong_order_code 43, wrong_order_own_code 32, cpu_s 174.8 | 175 |
| pd | ff_hot_low_wcs | ran | ready_on_v 1.08, ivdda_on -0.008688, iiref_on 1.96e-05, biasen_off_v 6.086e-06, nt_off_v 1.418e-06, mute_off_v 1.08, ready_off_v 4.706e-06, ivdda_avg -9.547e-07, iiref_avg 6.151e-09, ivddd_avg -4.668e-08, viref_v 0.01524, ivdda_early -9.679e-07, ivdda_late -9.416e-07, ipd_ua 0.9609, ivdda_ua 0.9547, iiref_ua 0.006151, ivddd_ua 0.04668, ipd_rise_ua -0.02631, ivdda_on_ma 8.688, iiref_on_ua 19.6, cpu_s 115 | 115 |
| wake | ff_hot_low_wcs | ran | t_us 1.411, ready_us 1.41, pon_mw 9.639, tail_ramp_pct 0.5694, tail_step_pct 0.0444, out_step_mv 0.003432, out_quiet_mv 9.352e-09, gm_headroom_mv 54.56, code 38, cpu_s 328.5 | 330 |
| trim | ff_hot_high | ran | bw_mhz 78.85, gain_db 11.94, peak_db 13.45, centre_ghz 2.442, dip_db 0, ripple_db 1.733, humps 1, code 37, highest_tried 40, bank 3, vtune_v 0.9903, iref_ua 19.94, muted_gain_db -33.76, mute_db 45.69, gnet1_code0_ms 2.847, gnet2_code0_ms 2.781, gnet1_trim_ms 0.8218, gnet2_trim_ms 0.7553, gnet1_plus2_ms 0.7279, gnet2_plus2_ms 0.6614, gnet_min_plus2_ms 0.6614, inphase_plus2_ms 0.5803, wire_ohm 0.055, wire_codes 2.216, code_spare 21.78, rounds 1, sweeps 36, cpu_s 15.9 | 16 |
| tune | ff_hot_high | ran | f_low_ghz 2.263, f_high_ghz 2.649, gap_mhz 0, bank0_low_ghz 2.51, bank0_high_ghz 2.649, bank1_low_ghz 2.469, bank1_high_ghz 2.597, bank2_low_ghz 2.429, bank2_high_ghz 2.528, bank3_low_ghz 2.394, bank3_high_ghz 2.488, bank4_low_ghz 2.358, bank4_high_ghz 2.448, bank5_low_ghz 2.325, bank5_high_ghz 2.411, bank6_low_ghz 2.292, bank6_high_ghz 2.374, bank7_low_ghz 2.263, bank7_high_ghz 2.342, bw_min_mhz 83.35, code 31, split_states 7, unstable_states 0, trim_sweeps 34, sweeps 490, cpu_s 238.6 | 238 |
| stab | ff_hot_high | ran | gnet_ms 0.6614, ring_ratio 0.01182, gnet1_ms 0.7279, gnet2_ms 0.6614, gnet1_trim_ms 0.8218, gnet2_trim_ms 0.7553, trim_code 37, code 39, beat_ns 17.94, early_ns 25.1, late_ns 65.1, window_ns 40, peak_mv 37.58, wrong_order_gnet_ms 0.2664, wrong_order_code 41, wrong_order_own_code 31, cpu_s 151 | 151 |
| pd | ff_hot_high | ran | ready_on_v 1.32, ivdda_on -0.009576, iiref_on 1.994e-05, biasen_off_v 6.403e-06, nt_off_v 1.906e-06, mute_off_v 1.32, ready_off_v 4.551e-06, ivdda_avg -1.055e-06, iiref_avg 7.407e-09, ivddd_avg -6.642e-08, viref_v 0.0179, ivdda_early -1.066e-06, ivdda_late -1.044e-06, ipd_ua 1.062, ivdda_ua 1.055, iiref_ua 0.007407, ivddd_ua 0.06642, ipd_rise_ua -0.02175, ivdda_on_ma 9.576, iiref_on_ua 19.94, cpu_s 106.7 | 107 |
| wake | ff_hot_high | ran | t_us 1.386, ready_us 1.385, pon_mw 12.93, tail_ramp_pct 0.542, tail_step_pct 0.05768, out_step_mv 0.002731, out_quiet_mv 1.212e-08, gm_headroom_mv 128, code 37, cpu_s 323.8 | 325 |
| trim | ss_hot_high | ran | bw_mhz 79.45, gain_db 11.11, peak_db 12.41, centre_ghz 2.44, dip_db 0, ripple_db 1.719, humps 1, code 39, highest_tried 40, bank 3, vtune_v 0.876, iref_ua 19.75, muted_gain_db -28.71, mute_db 39.81, gnet1_code0_ms 2.85, gnet2_code0_ms 2.806, gnet1_trim_ms 0.8255, gnet2_trim_ms 0.7807, gnet1_plus2_ms 0.7393, gnet2_plus2_ms 0.6945, gnet_min_plus2_ms 0.6945, inphase_plus2_ms 0.6045, wire_ohm 0.055, wire_codes 2.413, code_spare 19.59, rounds 1, sweeps 38, cpu_s 28.7 | 28 |
| tune | ss_hot_high | ran | f_low_ghz 2.271, f_high_ghz 2.665, gap_mhz 0, bank0_low_ghz 2.521, bank0_high_ghz 2.665, bank1_low_ghz 2.48, bank1_high_ghz 2.614, bank2_low_ghz 2.439, bank2_high_ghz 2.541, bank3_low_ghz 2.404, bank3_high_ghz 2.501, bank4_low_ghz 2.367, bank4_high_ghz 2.46, bank5_low_ghz 2.334, bank5_high_ghz 2.422, bank6_low_ghz 2.301, bank6_high_ghz 2.385, bank7_low_ghz 2.271, bank7_high_ghz 2.352, bw_min_mhz 83.59, code 33, split_states 7, unstable_states 0, trim_sweeps 37, sweeps 508, cpu_s 346.5 | 346 |
| stab | ss_hot_high | ran | gnet_ms 0.6945, ring_ratio 0.009939, gnet1_ms 0.7393, gnet2_ms 0.6945, gnet1_trim_ms 0.8255, gnet2_trim_ms 0.7807, trim_code 39, code 41, beat_ns 17.8, early_ns 25.1, late_ns 65.1, window_ns 40, peak_mv 37.44, wrong_order_gnet_ms 0.2436, wrong_order_code 44, wrong_order_own_code 33, cpu_s 191.1 | 191 |
| pd | ss_hot_high | ran | ready_on_v 1.32, ivdda_on -0.008848, iiref_on 1.975e-05, biasen_off_v 8.94e-07, nt_off_v 1.762e-07, mute_off_v 1.32, ready_off_v 8.493e-08, ivdda_avg -2.027e-07, iiref_avg 1.353e-10, ivddd_avg -1.885e-09, viref_v 0.006353, ivdda_early -2.159e-07, ivdda_late -1.894e-07, ipd_ua 0.2028, ivdda_ua 0.2027, iiref_ua 0.0001353, ivddd_ua 0.001885, ipd_rise_ua -0.02654, ivdda_on_ma 8.848, iiref_on_ua 19.75, cpu_s 114.4 | 115 |
| wake | ss_hot_high | ran | t_us 1.436, ready_us 1.435, pon_mw 12.04, tail_ramp_pct 0.801, tail_step_pct 0.05686, out_step_mv 0.002454, out_quiet_mv 3.555e-08, gm_headroom_mv 111, code 39, cpu_s 372.4 | 394 |
