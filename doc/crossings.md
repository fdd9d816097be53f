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
| trim | ss_cold_bcs | ran | bw_mhz 76.01, gain_db 9.298, peak_db 9.88, centre_ghz 2.44, dip_db 0, humps 1, code 29, critical_code 32, edge_codes 3, bank 7, vtune_v 0.6569, gnet1_code0_ms 2.633, gnet2_code0_ms 2.695, gnet1_trim_ms 0.8642, gnet2_trim_ms 0.925, gnet1_plus2_ms 0.7624, gnet2_plus2_ms 0.823, gnet_min_plus2_ms 0.7624, inphase_plus2_ms 0.6915, wire_ohm 0.055, wire_codes 2.041, code_spare 29.96, rounds 1, sweeps 53 | 70 |
| tune | ss_cold_bcs | ran | f_low_ghz 2.381, f_high_ghz 2.697, gap_mhz 0, bank0_low_ghz 2.658, bank0_high_ghz 2.688, bank1_low_ghz 2.616, bank1_high_ghz 2.694, bank2_low_ghz 2.573, bank2_high_ghz 2.697, bank3_low_ghz 2.538, bank3_high_ghz 2.655, bank4_low_ghz 2.477, bank4_high_ghz 2.612, bank5_low_ghz 2.443, bank5_high_ghz 2.569, bank6_low_ghz 2.41, bank6_high_ghz 2.509, bank7_low_ghz 2.381, bank7_high_ghz 2.476, bw_min_mhz 73.96, code 29, split_states 15, unstable_states 9, trim_sweeps 53, sweeps 557 | 881 |
| stab | ss_cold_bcs | ran | gnet_ms 0.7624, ring_ratio 0.005578, gnet1_ms 0.7624, gnet2_ms 0.823, gnet1_trim_ms 0.8642, gnet2_trim_ms 0.925, trim_code 29, code 31, beat_ns 18.61, early_ns 25.1, late_ns 65.1, window_ns 40, peak_mv 37.77 | 343 |
| pd | ss_cold_bcs | ran | ipd_ua 0.1189, ivdda_dac_ua 6.455e-06, ivdda_buf_ua 0.118, ivdda_ua 0.1189, iiref_ua 5.05e-06, viref_v 0.111, ivddd_ua 0.0001386, ivdda_on_ma 7.937, iiref_on_ua 19.02, code 29 | 413 |
| wake | ss_cold_bcs | ran | t_us 1.186, ready_us 1.186, pon_mw 8.594, tail_ramp_pct 0.5133, tail_step_pct 0.06089, out_step_mv 0.001307, out_quiet_mv 1.912e-08, code 29 | 356 |
| trim | ff_hot_low_wcs | ran | bw_mhz 90.44, gain_db 6.818, peak_db 7.486, centre_ghz 2.442, dip_db 0, humps 1, code 33, critical_code 37, edge_codes 4, bank 1, vtune_v 0.7818, gnet1_code0_ms 2.857, gnet2_code0_ms 2.829, gnet1_trim_ms 1.069, gnet2_trim_ms 1.04, gnet1_plus2_ms 0.9769, gnet2_plus2_ms 0.9476, gnet_min_plus2_ms 0.9476, inphase_plus2_ms 0.8388, wire_ohm 0.055, wire_codes 2.249, code_spare 25.75, rounds 1, sweeps 57 | 80 |
| tune | ff_hot_low_wcs | ran | f_low_ghz 2.182, f_high_ghz 2.533, gap_mhz 0, bank0_low_ghz 2.434, bank0_high_ghz 2.533, bank1_low_ghz 2.392, bank1_high_ghz 2.495, bank2_low_ghz 2.351, bank2_high_ghz 2.448, bank3_low_ghz 2.316, bank3_high_ghz 2.408, bank4_low_ghz 2.279, bank4_high_ghz 2.367, bank5_low_ghz 2.245, bank5_high_ghz 2.329, bank6_low_ghz 2.212, bank6_high_ghz 2.292, bank7_low_ghz 2.182, bank7_high_ghz 2.259, bw_min_mhz 88.57, code 33, split_states 4, unstable_states 0, trim_sweeps 57, sweeps 525 | 752 |
| stab | ff_hot_low_wcs | ran | gnet_ms 0.9476, ring_ratio 0.001803, gnet1_ms 0.9769, gnet2_ms 0.9476, gnet1_trim_ms 1.069, gnet2_trim_ms 1.04, trim_code 33, code 35, beat_ns 15.64, early_ns 25.1, late_ns 65.1, window_ns 40, peak_mv 36.76 | 321 |
| pd | ff_hot_low_wcs | ran | ipd_ua 0.8113, ivdda_dac_ua 0.01339, ivdda_buf_ua 0.3976, ivdda_ua 0.8051, iiref_ua 0.006151, viref_v 0.01524, ivddd_ua 0.0465, ivdda_on_ma 8.746, iiref_on_ua 19.6, code 33 | 390 |
| wake | ff_hot_low_wcs | ran | t_us 1.286, ready_us 1.285, pon_mw 9.467, tail_ramp_pct 0.527, tail_step_pct 0.03716, out_step_mv 0.00259, out_quiet_mv 7.327e-09, code 33 | 350 |
| trim | ff_hot_high | ran | bw_mhz 84.12, gain_db 7.541, peak_db 7.989, centre_ghz 2.44, dip_db 0, humps 1, code 32, critical_code 36, edge_codes 4, bank 3, vtune_v 0.9535, gnet1_code0_ms 2.85, gnet2_code0_ms 2.829, gnet1_trim_ms 1.038, gnet2_trim_ms 1.016, gnet1_plus2_ms 0.9405, gnet2_plus2_ms 0.9187, gnet_min_plus2_ms 0.9187, inphase_plus2_ms 0.8185, wire_ohm 0.055, wire_codes 2.135, code_spare 26.87, rounds 2, sweeps 60 | 66 |
| tune | ff_hot_high | ran | f_low_ghz 2.27, f_high_ghz 2.663, gap_mhz 0, bank0_low_ghz 2.52, bank0_high_ghz 2.663, bank1_low_ghz 2.479, bank1_high_ghz 2.612, bank2_low_ghz 2.438, bank2_high_ghz 2.539, bank3_low_ghz 2.403, bank3_high_ghz 2.498, bank4_low_ghz 2.367, bank4_high_ghz 2.457, bank5_low_ghz 2.333, bank5_high_ghz 2.42, bank6_low_ghz 2.3, bank6_high_ghz 2.383, bank7_low_ghz 2.27, bank7_high_ghz 2.35, bw_min_mhz 82.52, code 32, split_states 9, unstable_states 0, trim_sweeps 60, sweeps 528 | 713 |
| stab | ff_hot_high | ran | gnet_ms 0.9187, ring_ratio 0.002184, gnet1_ms 0.9405, gnet2_ms 0.9187, gnet1_trim_ms 1.038, gnet2_trim_ms 1.016, trim_code 32, code 34, beat_ns 16.81, early_ns 25.1, late_ns 65.1, window_ns 40, peak_mv 36.95 | 321 |
| pd | ff_hot_high | ran | ipd_ua 0.8954, ivdda_dac_ua 0.01652, ivdda_buf_ua 0.4137, ivdda_ua 0.888, iiref_ua 0.007407, viref_v 0.0179, ivddd_ua 0.0658, ivdda_on_ma 9.63, iiref_on_ua 19.94, code 32 | 458 |
| wake | ff_hot_high | ran | t_us 1.26, ready_us 1.26, pon_mw 12.74, tail_ramp_pct 0.4999, tail_step_pct 0.5842, out_step_mv 0.06608, out_quiet_mv 1.078e-08, code 32 | 404 |
| trim | ss_hot_high | ran | bw_mhz 83.46, gain_db 7.614, peak_db 8.167, centre_ghz 2.44, dip_db 0, humps 1, code 35, critical_code 39, edge_codes 4, bank 4, vtune_v 0.9554, gnet1_code0_ms 2.869, gnet2_code0_ms 2.876, gnet1_trim_ms 0.9882, gnet2_trim_ms 0.993, gnet1_plus2_ms 0.8985, gnet2_plus2_ms 0.9032, gnet_min_plus2_ms 0.8985, inphase_plus2_ms 0.7891, wire_ohm 0.055, wire_codes 2.317, code_spare 23.68, rounds 1, sweeps 54 | 73 |
| tune | ss_hot_high | ran | f_low_ghz 2.278, f_high_ghz 2.678, gap_mhz 0, bank0_low_ghz 2.553, bank0_high_ghz 2.678, bank1_low_ghz 2.489, bank1_high_ghz 2.628, bank2_low_ghz 2.448, bank2_high_ghz 2.575, bank3_low_ghz 2.412, bank3_high_ghz 2.511, bank4_low_ghz 2.376, bank4_high_ghz 2.469, bank5_low_ghz 2.342, bank5_high_ghz 2.431, bank6_low_ghz 2.308, bank6_high_ghz 2.394, bank7_low_ghz 2.278, bank7_high_ghz 2.361, bw_min_mhz 81.06, code 35, split_states 8, unstable_states 0, trim_sweeps 54, sweeps 534 | 738 |
| stab | ss_hot_high | ran | gnet_ms 0.8985, ring_ratio 0.002638, gnet1_ms 0.8985, gnet2_ms 0.9032, gnet1_trim_ms 0.9882, gnet2_trim_ms 0.993, trim_code 35, code 37, beat_ns 16.95, early_ns 25.1, late_ns 65.1, window_ns 40, peak_mv 37.11 | 349 |
| pd | ss_hot_high | ran | ipd_ua 0.1974, ivdda_dac_ua 0.0002959, ivdda_buf_ua 0.1871, ivdda_ua 0.1972, iiref_ua 0.0001353, viref_v 0.006353, ivddd_ua 0.001845, ivdda_on_ma 9.25, iiref_on_ua 19.75, code 35 | 469 |
| wake | ss_hot_high | ran | t_us 1.336, ready_us 1.335, pon_mw 12.24, tail_ramp_pct 0.6606, tail_step_pct 0.04633, out_step_mv 0.002269, out_quiet_mv 1.652e-08, code 35 | 409 |
