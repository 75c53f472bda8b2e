# Crossings

Written by tools/crossings.py (`make crossings`) from `signoff sim crossings/crossings.toml BENCH --corner CORNER`, one run a bench and corner, at commit 1a76690 with uncommitted changes to docs and tools only, its last run ending 2026-12-23 08:03 UTC. Figures are from xschem netlists of the leaves and kit models, one nominal sample, with biquad 2 extracted in the benches that hold the filter (cmfb, filter_ac, chain_1m); none is from the model. Not in CI. Benches left out: chain_200k, load_sweep, whole.

Corners (crossings/crossings.toml):

- x_ss_cold_lv: ss, -40 C, 1.62 V, res typical, cap typical
- x_ff_hot_lv: ff, 105 C, 1.62 V, res typical, cap typical
- x_ss_hot_lv: ss, 105 C, 1.62 V, res typical, cap typical
- x_ss_rc_low: ss, 27 C, 1.8 V, res low, cap low
- x_ff_rc_high: ff, 27 C, 1.8 V, res high, cap high

## Rows

| row | x_ss_cold_lv | x_ff_hot_lv | x_ss_hot_lv | x_ss_rc_low | x_ff_rc_high |
|---|---|---|---|---|---|
| amp_1m | met: 98.93 mV (at least 80, at most 130) | met: 97.92 mV (at least 80, at most 130) | met: 124.5 mV (at least 80, at most 130) | met: 110.81 mV (at least 80, at most 130) | met: 115.34 mV (at least 80, at most 130) |
| cmfb_pm | met: 63.99987 deg (at least 55) | met: 62.07329 deg (at least 55) | met: 58.5591 deg (at least 55) | met: 55.21968 deg (at least 55) | met: 62.55194 deg (at least 55) |
| filter_track | met: 1.056971 (at least 0.8, at most 1.25) | met: 0.8216929 (at least 0.8, at most 1.25) | met: 0.9340639 (at least 0.8, at most 1.25) | missed: 1.251178 (at least 0.8, at most 1.25) | met: 0.8049811 (at least 0.8, at most 1.25) |
| idd_1m | met: 255.86 uA (at most 380) | met: 307.69 uA (at most 380) | met: 282.15 uA (at most 380) | met: 260.98 uA (at most 380) | met: 306.17 uA (at most 380) |
| osc_2m | met: 2296.12 kHz (at least 2000) | met: 2403.85 kHz (at least 2000) | met: 2345.68 kHz (at least 2000) | met: 3236.48 kHz (at least 2000) | met: 2014.73 kHz (at least 2000) |
| osc_cm_pm | met: 76.652 deg (at least 55) | met: 73.1322 deg (at least 55) | met: 77.5778 deg (at least 55) | met: 78.1555 deg (at least 55) | met: 68.9172 deg (at least 55) |
| osc_hold_drift | met: -0.546588 % (at least -2, at most 2) | met: -0.217381 % (at least -2, at most 2) | missed: 2.89951 % (at least -2, at most 2) | met: 1.80492 % (at least -2, at most 2) | met: 0.333265 % (at least -2, at most 2) |
| osc_span_high | met: 2296.12 kHz (at least 1000) | met: 2403.85 kHz (at least 1000) | met: 2345.68 kHz (at least 1000) | met: 3236.48 kHz (at least 1000) | met: 2014.73 kHz (at least 1000) |
| osc_span_low | met: 68.7226 kHz (at most 100) | met: 64.668 kHz (at most 100) | met: 61.1905 kHz (at most 100) | met: 86.3622 kHz (at most 100) | not measured: 1 of 1 runs gave no value: at x_ff_rc_high, no line 'f_low_khz = number' was printed (only: f_high_khz); see build/crossings/osc_span/x_ff_rc_high/spec/osc_span/x_ff_rc_high/run.log |
| osc_start | met: 3.5122 us (at most 5) | met: 3.7469 us (at most 5) | met: 3.8683 us (at most 5) | met: 2.7717 us (at most 5) | met: 4.5259 us (at most 5) |
| ota_hd3 | met: -59.28607 dBc (at most -58) | met: -63.19568 dBc (at most -58) | met: -61.19009 dBc (at most -58) | missed: -57.01928 dBc (at most -58) | met: -64.99864 dBc (at most -58) |
| ota_in_pair | met: 439.4751 mV (at least 0) | met: 621.261 mV (at least 0) | met: 524.0341 mV (at least 0) | met: 616.263 mV (at least 0) | met: 596.012 mV (at least 0) |
| ota_in_tail | met: 39.89562 mV (at least 0) | met: 145.2169 mV (at least 0) | met: 101.2853 mV (at least 0) | met: 171.0809 mV (at least 0) | met: 174.7776 mV (at least 0) |
| pkdet_droop | met: 0.00573269 V/s (at most 0.3) | met: 0.00656472 V/s (at most 0.3) | met: 0.0132454 V/s (at most 0.3) | met: 0.0041042 V/s (at most 0.3) | met: 0.00563929 V/s (at most 0.3) |
| pkdet_hit | met: 0 (at most 0) | met: 0 (at most 0) | met: 0 (at most 0) | met: 0 (at most 0) | met: 0 (at most 0) |
| pkdet_offset | met: 0.044639 (at most 0.5) | met: 0.0453306 (at most 0.5) | met: 2.62816e-11 (at most 0.5) | met: 0.0801365 (at most 0.5) | met: 0.0423711 (at most 0.5) |
| thd_1m | met: -50.9 dBc (at most -42) | met: -49.09 dBc (at most -42) | met: -50.09 dBc (at most -42) | met: -53.88 dBc (at most -42) | met: -50.76 dBc (at most -42) |
| vi_a1_rail | met: 231.87 mV (at least 0) | met: 203.39 mV (at least 0) | met: 246.179 mV (at least 0) | met: 350.221 mV (at least 0) | met: 328.145 mV (at least 0) |
| vi_a2_rail | met: 518.866 mV (at least 0) | met: 218.515 mV (at least 0) | met: 353.218 mV (at least 0) | met: 562.622 mV (at least 0) | met: 417.904 mV (at least 0) |
| vi_pm | met: 79.0981 deg (at least 55) | met: 82.8812 deg (at least 55) | met: 82.5343 deg (at least 55) | met: 82.8545 deg (at least 55) | met: 79.5474 deg (at least 55) |

## Every figure

### osc_span

| figure | x_ss_cold_lv | x_ff_hot_lv | x_ss_hot_lv | x_ss_rc_low | x_ff_rc_high |
|---|---|---|---|---|---|
| run | ok | ok | ok | ok | **failed** |
| f_low_khz | 68.72 | 64.67 | 61.19 | 86.36 |  |
| f_high_khz | 2296 | 2404 | 2346 | 3236 | 2015 |

### osc_start

| figure | x_ss_cold_lv | x_ff_hot_lv | x_ss_hot_lv | x_ss_rc_low | x_ff_rc_high |
|---|---|---|---|---|---|
| run | ok | ok | ok | ok | ok |
| start_us | 3.512 | 3.747 | 3.868 | 2.772 | 4.526 |

### osc_cm

| figure | x_ss_cold_lv | x_ff_hot_lv | x_ss_hot_lv | x_ss_rc_low | x_ff_rc_high |
|---|---|---|---|---|---|
| run | ok | ok | ok | ok | ok |
| pm_deg | 76.65 | 73.13 | 77.58 | 78.16 | 68.92 |

### vi_loop

| figure | x_ss_cold_lv | x_ff_hot_lv | x_ss_hot_lv | x_ss_rc_low | x_ff_rc_high |
|---|---|---|---|---|---|
| run | ok | ok | ok | ok | ok |
| vi_a1_rail_mv | 231.9 | 203.4 | 246.2 | 350.2 | 328.1 |
| vi_a2_rail_mv | 518.9 | 218.5 | 353.2 | 562.6 | 417.9 |
| pm_deg | 79.1 | 82.88 | 82.53 | 82.86 | 79.55 |

### osc_hold

| figure | x_ss_cold_lv | x_ff_hot_lv | x_ss_hot_lv | x_ss_rc_low | x_ff_rc_high |
|---|---|---|---|---|---|
| run | ok | ok | ok | ok | ok |
| amp_10us_mv | 354.5 | 413.6 | 392.8 | 328.6 | 444.9 |
| amp_200us_mv | 352.5 | 412.7 | 404.2 | 334.6 | 446.4 |
| drift_pct | -0.5466 | -0.2174 | 2.9 | 1.805 | 0.3333 |
| trim_pct | 10.24 | 10.32 | 10.48 | 10.35 | 10.24 |
| trim_top_pct | 18.15 | 21.56 | 18.23 | 18.27 | 21.67 |

### cmfb

| figure | x_ss_cold_lv | x_ff_hot_lv | x_ss_hot_lv | x_ss_rc_low | x_ff_rc_high |
|---|---|---|---|---|---|
| run | ok | ok | ok | ok | ok |
| pm_b1n1_lo_deg | 76.24 | 79.23 | 76.34 | 73.91 | 80.08 |
| pm_b1n2_lo_deg | 85.77 | 86.87 | 85.71 | 84.79 | 87.19 |
| pm_b2n1_lo_deg | 67.27 | 72.53 | 69.3 | 66.03 | 72.72 |
| pm_b2n2_lo_deg | 82.63 | 84.67 | 83.37 | 82.08 | 84.75 |
| pm_b3n1_lo_deg | 76.32 | 79.3 | 76.42 | 74.43 | 79.89 |
| pm_b3n2_lo_deg | 85.77 | 86.87 | 85.71 | 84.79 | 87.19 |
| pm_b1n1_hi_deg | 72.14 | 67.71 | 64.86 | 61.5 | 68.79 |
| pm_b1n2_hi_deg | 84.32 | 82.27 | 81 | 79.45 | 82.84 |
| pm_b2n1_hi_deg | 64 | 62.07 | 58.56 | 55.22 | 62.55 |
| pm_b2n2_hi_deg | 81.52 | 80.31 | 78.65 | 77.02 | 80.59 |
| pm_b3n1_hi_deg | 72.3 | 67.88 | 65.05 | 62.32 | 68.5 |
| pm_b3n2_hi_deg | 84.32 | 82.27 | 81 | 79.45 | 82.84 |
| pm_deg | 64 | 62.07 | 58.56 | 55.22 | 62.55 |

### filter_ac

| figure | x_ss_cold_lv | x_ff_hot_lv | x_ss_hot_lv | x_ss_rc_low | x_ff_rc_high |
|---|---|---|---|---|---|
| run | ok | ok | ok | ok | ok |
| idd_filter_ua | 191.6 | 215.3 | 206.1 | 203.7 | 213.4 |
| idd_dac_ua | 8.222 | 8.385 | 8.324 | 8.323 | 8.368 |
| f0_khz | 1056 | 820.9 | 933.1 | 1250 | 804.2 |
| gain_db | -9.211 | -10.74 | -8.465 | -7.112 | -10.21 |
| f0_ratio_eq5 | 1.057 | 0.8217 | 0.9341 | 1.251 | 0.805 |

### ota_lin

| figure | x_ss_cold_lv | x_ff_hot_lv | x_ss_hot_lv | x_ss_rc_low | x_ff_rc_high |
|---|---|---|---|---|---|
| run | ok | ok | ok | ok | ok |
| hd2_dbc | -198 | -194 | -194.1 | -196.2 | -195.8 |
| hd3_dbc | -59.29 | -63.2 | -61.19 | -57.02 | -65 |
| gm_us | 8.546 | 6.586 | 7.556 | 9.112 | 7.067 |
| gm_ratio_eq2 | 0.9624 | 0.7417 | 0.8509 | 1.026 | 0.7958 |

### ota_in_tri

| figure | x_ss_cold_lv | x_ff_hot_lv | x_ss_hot_lv | x_ss_rc_low | x_ff_rc_high |
|---|---|---|---|---|---|
| run | ok | ok | ok | ok | ok |
| tail_margin_mv | 39.9 | 145.2 | 101.3 | 171.1 | 174.8 |
| pair_margin_mv | 439.5 | 621.3 | 524 | 616.3 | 596 |
| compression_db | 0.2187 | 0.006105 | 0.03534 | -0.004258 | 0.01683 |
| cin_ff | 25.03 | 24.53 | 24.45 | 24.62 | 23.81 |

### pkdet_step

| figure | x_ss_cold_lv | x_ff_hot_lv | x_ss_hot_lv | x_ss_rc_low | x_ff_rc_high |
|---|---|---|---|---|---|
| run | ok | ok | ok | ok | ok |
| hit_up_100k | 1 | 1 | 1 | 1 | 1 |
| gap_up_100k_mv | 0.03846 | -1.677 | -0.2102 | -0.2299 | -0.348 |
| drift_up_100k_mv | 0.000172 | -0.001146 | -0.0008181 | -4.141e-05 | 2.477e-05 |
| hit_zero_100k | 0 | 0 | 0 | 0 | 0 |
| gap_zero_100k_mv | -1.161 | -2.877 | -1.41 | -1.429 | -1.547 |
| drift_zero_100k_mv | 0.0001849 | -0.001097 | -0.000814 | 0.0002876 | 0.0001781 |
| hit_down_100k | 0 | 0 | 0 | 0 | 0 |
| gap_down_100k_mv | -2.36 | -4.076 | -2.609 | -2.629 | -2.747 |
| drift_down_100k_mv | 0.0001815 | -0.001106 | -0.0008064 | 0.0002848 | 0.0001806 |
| hit_hold_down_100k | 1 | 1 | 1 | 1 | 1 |
| gap_hold_down_100k_mv | 0.5231 | -1.081 | 0.3054 | 0.2452 | 0.222 |
| drift_hold_down_100k_mv | 0.0005789 | -0.001037 | -0.0007759 | 0.0003636 | -0.0001782 |
| hit_hold_far_100k | 0 | 0 | 0 | 0 | 0 |
| gap_hold_far_100k_mv | -3.276 | -4.879 | -3.493 | -3.553 | -3.576 |
| drift_hold_far_100k_mv | 0.0001292 | -0.001022 | -0.0007678 | 0.0002264 | 0.000156 |
| hit_up_1m | 1 | 1 | 1 | 1 | 1 |
| gap_up_1m_mv | 0.3397 | -1.46 | 0.0889 | -0.003913 | -0.1623 |
| drift_up_1m_mv | 0.000121 | -3.806e-05 | -6.667e-05 | 7.174e-05 | 0.0001223 |
| hit_zero_1m | 0 | 0 | 0 | 0 | 0 |
| gap_zero_1m_mv | -0.8566 | -2.656 | -1.106 | -1.2 | -1.357 |
| drift_zero_1m_mv | 0.0004156 | 0.0002661 | 0.0002364 | 0.0004157 | 0.0003057 |
| hit_down_1m | 0 | 0 | 0 | 0 | 0 |
| gap_down_1m_mv | -2.054 | -3.853 | -2.303 | -2.396 | -2.553 |
| drift_down_1m_mv | 0.0004198 | 0.0002711 | 0.0002521 | 0.0004122 | 0.0003155 |
| hit_hold_down_1m | 1 | 1 | 1 | 1 | 1 |
| gap_hold_down_1m_mv | 0.805 | -0.8788 | 0.5847 | 0.4554 | 0.3939 |
| drift_hold_down_1m_mv | 9.082e-05 | 0.0001565 | 8.646e-05 | 3.839e-05 | 8.322e-05 |
| hit_hold_far_1m | 0 | 0 | 0 | 0 | 0 |
| gap_hold_far_1m_mv | -2.985 | -4.668 | -3.202 | -3.332 | -3.392 |
| drift_hold_far_1m_mv | 0.0003423 | 0.0002326 | 0.0002165 | 0.0003417 | 0.0002885 |

### pkdet_droop

| figure | x_ss_cold_lv | x_ff_hot_lv | x_ss_hot_lv | x_ss_rc_low | x_ff_rc_high |
|---|---|---|---|---|---|
| run | ok | ok | ok | ok | ok |
| droop_a80_mv | -0.0001028 | 4.467e-05 | -0.0001559 | 0.0001231 | 0.0001692 |
| trip_a80_mv | 76.08 | 76.08 | 76.08 | 76.24 | 76.24 |
| droop_a130_mv | -0.000172 | -0.0001969 | -0.0003974 | -5.438e-05 | 1.968e-05 |
| trip_a130_mv | 123.8 | 123.8 | 123.6 | 123.6 | 123.8 |
| droop_v_per_s | 0.005733 | 0.006565 | 0.01324 | 0.004104 | 0.005639 |
| delta_pct | 4.636 | 4.634 | 4.896 | 5.217 | 4.958 |
| offset_mv | -0.207 | -0.2101 | 1.287e-10 | 0.4181 | 0.2101 |
| offset_over_delta | 0.04464 | 0.04533 | 2.628e-11 | 0.08014 | 0.04237 |

### logic_smoke

| figure | x_ss_cold_lv | x_ff_hot_lv | x_ss_hot_lv | x_ss_rc_low | x_ff_rc_high |
|---|---|---|---|---|---|
| run | ok | ok | ok | ok | ok |
| code_reset_read | 27 | 27 | 27 | 27 | 27 |
| code_steps | 8 | 8 | 8 | 8 | 8 |
| code_last | 28 | 28 | 28 | 28 | 28 |

### chain_1m

| figure | x_ss_cold_lv | x_ff_hot_lv | x_ss_hot_lv | x_ss_rc_low | x_ff_rc_high |
|---|---|---|---|---|---|
| run | ok | ok | ok | ok | ok |
| itun_ua | 1.77 | 1.937 | 1.973 | 1.444 | 2.325 |
| f_osc_khz | 1007 | 1004 | 999.1 | 1024 | 989.9 |
| ref_code | 42 | 50 | 36 | 37 | 33 |
| f0_ref_khz | 1003 | 1004 | 1003 | 1029 | 990.6 |
| f0_c27_khz | 873.6 | 820 | 920 | 936.9 | 935.8 |
| f0_c27_over_fosc | 0.8675 | 0.8172 | 0.9208 | 0.9147 | 0.9454 |
| thd_dbc | -50.9 | -49.09 | -50.09 | -53.88 | -50.76 |
| hd2_dbc | -66.39 | -72.76 | -68.99 | -65.79 | -68.77 |
| hd3_dbc | -51.09 | -49.19 | -50.26 | -54.26 | -50.88 |
| amp_mv | 98.93 | 97.92 | 124.5 | 110.8 | 115.3 |
| f_out_khz | 997.1 | 996.2 | 985.8 | 1020 | 989.6 |
| idd_bias_ua | 19.22 | 18.53 | 18.7 | 21.89 | 18.73 |
| idd_osc_ua | 29.13 | 30.38 | 29.42 | 29.08 | 32.37 |
| idd_dac_ua | 6.97 | 8.97 | 8.45 | 6.19 | 10.12 |
| idd_filt_ua | 187.8 | 232.3 | 211.4 | 190.8 | 231 |
| idd_pkd_ua | 12.71 | 17.48 | 14.18 | 12.97 | 13.9 |
| idd_buf_ua | 0 | 0 | 0 | 0 | 0 |
| idd_ua | 255.9 | 307.7 | 282.1 | 261 | 306.2 |
| cpu_osc_trim1_s | 5.4 | 5.2 | 5 | 6 | 5.5 |
| cpu_osc_trim2_s | 6.3 | 6.4 | 6 | 7.5 | 6.9 |
| cpu_ac_ends_s | 24 | 23.1 | 25.2 | 15.4 | 19.5 |
| cpu_ac_near_s | 17.5 | 10.1 | 17.7 | 12.6 | 10.4 |
| cpu_chain_s | 146.2 | 153.7 | 161.6 | 153.1 | 148.2 |
| cpu_s | 199.5 | 198.5 | 215.5 | 194.6 | 190.4 |

### osc_reg

| figure | x_ss_cold_lv | x_ff_hot_lv | x_ss_hot_lv | x_ss_rc_low | x_ff_rc_high |
|---|---|---|---|---|---|
| run | not finished (stopped) | not finished (stopped) | not finished (stopped) | not finished (stopped) | not finished (stopped) |

### bias_startup

| figure | x_ss_cold_lv | x_ff_hot_lv | x_ss_hot_lv | x_ss_rc_low | x_ff_rc_high |
|---|---|---|---|---|---|
| run | not finished (stopped) | not finished (stopped) | not finished (stopped) | not finished (stopped) | not finished (stopped) |

