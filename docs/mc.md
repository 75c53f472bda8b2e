# Mismatch of the chain

Written by tools/mc.py (`make mc`) from `signoff sim signoff/bident_sine.toml BENCH --corner C --samples 10` at tt (signoff's fixed seeds), at commit a132914 with uncommitted changes, written from the sample folders in build/mc at 2026-12-23 08:25 UTC (a sample without figures had not finished or failed). Figures are from the schematic (xschem netlists of the leaves, kit models with mismatch) with biquad 2 extracted, not from the model. Not in CI. Each sample is read against the specification's limits on the figure (thd <= -42 dBc; amp_1m 80 .. 130 mV) and the reference code's window 6 .. 57.

## chain_1m at tt

| sample | thd_dbc | hd2_dbc | hd3_dbc | amp_mv | itun_ua | f_osc_khz | ref_code | f0_c27_over_fosc | cpu_s | against the limits |
|---|---|---|---|---|---|---|---|---|---|---|
| nominal | -52.19 | -67.1 | -52.39 | 114.1 | 1.843 | 1001 | 34 | 0.9349 | 271.7 | met |
| seed 1 | -50.76 | -55.62 | -52.54 | 104.1 | 1.869 | 1007 | 31 | 0.9659 | 274.1 | met |
| seed 2 | -51.35 | -56.77 | -52.91 | 110.7 | 1.676 | 1008 | 36 | 0.9196 | 276.3 | met |
| seed 3 | -48.43 | -50.81 | -52.26 | 117.4 | 1.798 | 1009 | 38 | 0.9026 | 263.9 | met |
| seed 4 | -51.41 | -57.91 | -52.61 | 116.6 | 1.944 | 1003 | 31 | 0.9646 | 283.1 | met |
| seed 5 | -51.38 | -62.38 | -51.8 | 110.9 | 2.045 | 999.5 | 32 | 0.9559 | 281.8 | met |
| seed 6 | -46.74 | -48.14 | -52.41 | 107.1 | 1.602 | 1017 | 42 | 0.8798 | 281 | met |
| seed 7 | -46.73 | -47.91 | -53.04 | 121.5 | 1.703 | 1012 | 40 | 0.8896 | 264.8 | met |
| seed 8 |  |  |  |  |  |  |  |  |  | **run failed or not finished** |
| seed 9 |  |  |  |  |  |  |  |  |  | **run failed or not finished** |
| seed 10 |  |  |  |  |  |  |  |  |  | **run failed or not finished** |
| least of the seeds | -51.41 | -62.38 | -53.04 | 104.1 | 1.602 | 999.5 | 31 | 0.8798 | 263.9 | |
| greatest of the seeds | -46.73 | -47.91 | -51.8 | 121.5 | 2.045 | 1017 | 42 | 0.9659 | 283.1 | |
| sigma of the seeds | 2.184 | 5.433 | 0.414 | 6.151 | 0.1577 | 5.799 | 4.499 | 0.03656 | 7.933 | |

## chain_200k at tt

| sample | thd_dbc | hd2_dbc | hd3_dbc | amp_mv | itun_ua | f_osc_khz | ref_code | f0_c27_over_fosc | cpu_s | against the limits |
|---|---|---|---|---|---|---|---|---|---|---|
| nominal | -52.64 | -65.54 | -52.9 | 86.34 | 0.343 | 200.7 | 19 | 1.085 | 301.5 | met |
| seed 1 | -50.88 | -55.5 | -52.76 | 78.54 | 0.3467 | 200 | 15 | 1.132 | 319.2 | met |
| seed 2 |  |  |  |  |  |  |  |  |  | **run failed or not finished** |
| seed 3 | -45.83 | -46.64 | -53.57 | 87.85 | 0.3302 | 202 | 25 | 1.02 | 297.9 | met |
| seed 4 | -48.56 | -50.39 | -53.23 | 88.43 | 0.3633 | 201 | 16 | 1.13 | 308.2 | met |
| seed 5 | -46.96 | -48.78 | -51.65 | 83.25 | 0.383 | 200.5 | 18 | 1.105 | 305.8 | met |
| seed 6 | -50.63 | -55.57 | -52.33 | 79.53 | 0.2905 | 204.1 | 27 | 1.004 | 298 | met |
| seed 7 | -46.87 | -47.76 | -54.22 | 90.48 | 0.2957 | 201.6 | 30 | 0.9741 | 322.3 | met |
| seed 8 | -40.47 | -40.7 | -53.42 | 81.77 | 0.3273 | 201.5 | 21 | 1.069 | 318.9 | missed: thd_dbc -40.47 |
| seed 9 |  |  |  |  |  |  |  |  |  | **run failed or not finished** |
| seed 10 |  |  |  |  |  |  |  |  |  | **run failed or not finished** |
| least of the seeds | -50.88 | -55.57 | -54.22 | 78.54 | 0.2905 | 200 | 15 | 0.9741 | 297.9 | |
| greatest of the seeds | -40.47 | -40.7 | -51.65 | 90.48 | 0.383 | 204.1 | 30 | 1.132 | 322.3 | |
| sigma of the seeds | 3.523 | 5.206 | 0.8531 | 4.678 | 0.03376 | 1.342 | 5.765 | 0.06365 | 10.22 | |

