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
| trim | ss_cold_bcs | ran | bw_mhz 75.85, gain_db 8.517, peak_db 9.113, centre_ghz 2.44, dip_db 0, humps 1, code 29, critical_code 32, edge_codes 3, bank 7, vtune_v 0.6571, gnet1_code0_ms 2.624, gnet2_code0_ms 2.695, gnet1_trim_ms 0.855, gnet2_trim_ms 0.9245, gnet1_plus2_ms 0.7531, gnet2_plus2_ms 0.8226, gnet_min_plus2_ms 0.7531, inphase_plus2_ms 0.686, wire_ohm 0.055, wire_codes 2.041, code_spare 29.96, rounds 1, sweeps 53 | 79 |
| tune | ss_cold_bcs | ran | f_low_ghz 2.381, f_high_ghz 2.696, gap_mhz 0, bank0_low_ghz 2.658, bank0_high_ghz 2.686, bank1_low_ghz 2.616, bank1_high_ghz 2.693, bank2_low_ghz 2.573, bank2_high_ghz 2.696, bank3_low_ghz 2.536, bank3_high_ghz 2.656, bank4_low_ghz 2.477, bank4_high_ghz 2.612, bank5_low_ghz 2.443, bank5_high_ghz 2.569, bank6_low_ghz 2.41, bank6_high_ghz 2.509, bank7_low_ghz 2.381, bank7_high_ghz 2.476, bw_min_mhz 73.69, code 29, split_states 12, unstable_states 8, trim_sweeps 53, sweeps 551 | 865 |
| stab | ss_cold_bcs | ran | gnet_ms 0.7531, ring_ratio 0.00578, gnet1_ms 0.7531, gnet2_ms 0.8226, gnet1_trim_ms 0.855, gnet2_trim_ms 0.9245, trim_code 29, code 31, beat_ns 18.65, early_ns 25.1, late_ns 65.1, window_ns 40, peak_mv 37.81 | 349 |
| pd | ss_cold_bcs | ran | ipd_ua 0.1189, ivdda_dac_ua 6.455e-06, ivdda_buf_ua 0.118, ivdda_ua 0.1189, iiref_ua 5.047e-06, viref_v 0.111, ivddd_ua 0.0001386, ivdda_on_ma 7.527, iiref_on_ua 19.02, code 29 | 415 |
| wake | ss_cold_bcs | ran | t_us 1.186, ready_us 1.186, pon_mw 8.15, tail_ramp_pct 0.5, tail_step_pct 0.1059, out_step_mv 0.001309, out_quiet_mv 2.247e-08, code 29 | 355 |
| trim | ff_hot_low_wcs | ran | bw_mhz 90.27, gain_db 5.921 (miss), peak_db 6.608, centre_ghz 2.442, dip_db 0, humps 1, code 33, critical_code 37, edge_codes 4, bank 1, vtune_v 0.782, gnet1_code0_ms 2.844, gnet2_code0_ms 2.829, gnet1_trim_ms 1.057, gnet2_trim_ms 1.04, gnet1_plus2_ms 0.9641, gnet2_plus2_ms 0.9473, gnet_min_plus2_ms 0.9473, inphase_plus2_ms 0.8319, wire_ohm 0.055, wire_codes 2.249, code_spare 25.75, rounds 1, sweeps 57 | 64 |
| tune | ff_hot_low_wcs | ran | f_low_ghz 2.182, f_high_ghz 2.531, gap_mhz 0, bank0_low_ghz 2.434, bank0_high_ghz 2.531, bank1_low_ghz 2.392, bank1_high_ghz 2.495, bank2_low_ghz 2.351, bank2_high_ghz 2.448, bank3_low_ghz 2.316, bank3_high_ghz 2.408, bank4_low_ghz 2.279, bank4_high_ghz 2.367, bank5_low_ghz 2.245, bank5_high_ghz 2.329, bank6_low_ghz 2.212, bank6_high_ghz 2.292, bank7_low_ghz 2.182, bank7_high_ghz 2.259, bw_min_mhz 88.47, code 33, split_states 5, unstable_states 0, trim_sweeps 57, sweeps 525 | 712 |
| stab | ff_hot_low_wcs | ran | gnet_ms 0.9473, ring_ratio 0.001896, gnet1_ms 0.9641, gnet2_ms 0.9473, gnet1_trim_ms 1.057, gnet2_trim_ms 1.04, trim_code 33, code 35, beat_ns 15.67, early_ns 25.1, late_ns 65.1, window_ns 40, peak_mv 36.81 | 335 |
| pd | ff_hot_low_wcs | ran | ipd_ua 0.8092, ivdda_dac_ua 0.01339, ivdda_buf_ua 0.3976, ivdda_ua 0.8031, iiref_ua 0.006151, viref_v 0.01524, ivddd_ua 0.0465, ivdda_on_ma 8.275, iiref_on_ua 19.6, code 33 | 383 |
| wake | ff_hot_low_wcs | ran | t_us 1.286, ready_us 1.285, pon_mw 8.959, tail_ramp_pct 0.5771, tail_step_pct 0.03579, out_step_mv 0.002593, out_quiet_mv 2.332e-08, code 33 | 330 |
| trim | ff_hot_high | ran | bw_mhz 83.91, gain_db 6.687, peak_db 7.156, centre_ghz 2.44, dip_db 0, humps 1, code 32, critical_code 36, edge_codes 4, bank 3, vtune_v 0.9538, gnet1_code0_ms 2.834, gnet2_code0_ms 2.829, gnet1_trim_ms 1.022, gnet2_trim_ms 1.016, gnet1_plus2_ms 0.9246, gnet2_plus2_ms 0.9184, gnet_min_plus2_ms 0.9184, inphase_plus2_ms 0.8097, wire_ohm 0.055, wire_codes 2.135, code_spare 26.87, rounds 2, sweeps 60 | 64 |
| tune | ff_hot_high | ran | f_low_ghz 2.27, f_high_ghz 2.663, gap_mhz 0, bank0_low_ghz 2.52, bank0_high_ghz 2.663, bank1_low_ghz 2.479, bank1_high_ghz 2.612, bank2_low_ghz 2.438, bank2_high_ghz 2.539, bank3_low_ghz 2.403, bank3_high_ghz 2.498, bank4_low_ghz 2.367, bank4_high_ghz 2.457, bank5_low_ghz 2.333, bank5_high_ghz 2.42, bank6_low_ghz 2.3, bank6_high_ghz 2.383, bank7_low_ghz 2.27, bank7_high_ghz 2.35, bw_min_mhz 82.38, code 32, split_states 7, unstable_states 0, trim_sweeps 60, sweeps 534 | 666 |
| stab | ff_hot_high | ran | gnet_ms 0.9184, ring_ratio 0.002324, gnet1_ms 0.9246, gnet2_ms 0.9184, gnet1_trim_ms 1.022, gnet2_trim_ms 1.016, trim_code 32, code 34, beat_ns 16.85, early_ns 25.1, late_ns 65.1, window_ns 40, peak_mv 37.01 | 316 |
| pd | ff_hot_high | ran | ipd_ua 0.8927, ivdda_dac_ua 0.01652, ivdda_buf_ua 0.4136, ivdda_ua 0.8853, iiref_ua 0.007407, viref_v 0.0179, ivddd_ua 0.0658, ivdda_on_ma 9.083, iiref_on_ua 19.94, code 32 | 418 |
| wake | ff_hot_high | ran | t_us 1.26, ready_us 1.26, pon_mw 12.02, tail_ramp_pct 0.5286, tail_step_pct 0.6142, out_step_mv 0.06623, out_quiet_mv 1.132e-08, code 32 | 367 |
| trim | ss_hot_high | ran | bw_mhz 83.3, gain_db 6.788, peak_db 7.358, centre_ghz 2.44, dip_db 0, humps 1, code 35, critical_code 39, edge_codes 4, bank 4, vtune_v 0.9557, gnet1_code0_ms 2.857, gnet2_code0_ms 2.875, gnet1_trim_ms 0.9765, gnet2_trim_ms 0.9926, gnet1_plus2_ms 0.8867, gnet2_plus2_ms 0.9028, gnet_min_plus2_ms 0.8867, inphase_plus2_ms 0.7827, wire_ohm 0.055, wire_codes 2.317, code_spare 23.68, rounds 1, sweeps 54 | 66 |
| tune | ss_hot_high | ran | f_low_ghz 2.278, f_high_ghz 2.678, gap_mhz 0, bank0_low_ghz 2.554, bank0_high_ghz 2.678, bank1_low_ghz 2.489, bank1_high_ghz 2.628, bank2_low_ghz 2.448, bank2_high_ghz 2.576, bank3_low_ghz 2.412, bank3_high_ghz 2.511, bank4_low_ghz 2.376, bank4_high_ghz 2.469, bank5_low_ghz 2.342, bank5_high_ghz 2.431, bank6_low_ghz 2.308, bank6_high_ghz 2.394, bank7_low_ghz 2.278, bank7_high_ghz 2.361, bw_min_mhz 80.76, code 35, split_states 10, unstable_states 0, trim_sweeps 54, sweeps 537 | 716 |
| stab | ss_hot_high | ran | gnet_ms 0.8867, ring_ratio 0.002759, gnet1_ms 0.8867, gnet2_ms 0.9028, gnet1_trim_ms 0.9765, gnet2_trim_ms 0.9926, trim_code 35, code 37, beat_ns 16.98, early_ns 25.1, late_ns 65.1, window_ns 40, peak_mv 37.15 | 353 |
| pd | ss_hot_high | ran | ipd_ua 0.1974, ivdda_dac_ua 0.0002959, ivdda_buf_ua 0.1871, ivdda_ua 0.1972, iiref_ua 0.0001353, viref_v 0.006353, ivddd_ua 0.001845, ivdda_on_ma 8.733, iiref_on_ua 19.75, code 35 | 429 |
| wake | ss_hot_high | ran | t_us 1.336, ready_us 1.335, pon_mw 11.55, tail_ramp_pct 0.7764, tail_step_pct 0.05085, out_step_mv 0.002272, out_quiet_mv 2.761e-08, code 35 | 375 |
