# Mismatch of the chain

Written by tools/mc.py (`make mc`) from `signoff sim signoff/bident_sine.toml BENCH --corner C --samples 10` at tt (signoff's fixed seeds), at commit eca9e34, started 2026-12-23 11:47 UTC. Figures are from the schematic (xschem netlists of the leaves, kit models with mismatch) with biquad 2 extracted, not from the model. Not in CI. Each sample is read against the specification's limits on the figure (thd <= -42 dBc; amp_1m 80 .. 130 mV) and the reference code's window 6 .. 57.

## chain_1m at tt

| sample | thd_dbc | hd2_dbc | hd3_dbc | amp_mv | itun_ua | f_osc_khz | ref_code | f0_c27_over_fosc | cpu_s | against the limits |
|---|---|---|---|---|---|---|---|---|---|---|
| nominal | -52.09 | -66.85 | -52.3 | 114.2 | 1.843 | 1001 | 27 | 1.001 | 159.1 | met |
| seed 1 | -48.65 | -51.13 | -52.32 | 112.2 | 1.869 | 1007 | 30 | 0.9703 | 172.6 | met |
| seed 2 | -43.9 | -44.46 | -53.16 | 110.8 | 1.676 | 1008 | 29 | 0.9789 | 170.6 | met |
| seed 3 | -51.89 | -74.34 | -52 | 108.5 | 1.798 | 1009 | 27 | 1.006 | 162 | met |
| seed 4 | -48.87 | -51.12 | -52.89 | 120.3 | 1.944 | 1003 | 23 | 1.038 | 176.1 | met |
| seed 5 | -45.9 | -47.08 | -52.23 | 126.8 | 2.045 | 999.5 | 26 | 1.008 | 172.7 | met |
| seed 6 | -49.12 | -51.58 | -52.86 | 108.2 | 1.602 | 1017 | 41 | 0.8794 | 170.4 | met |
| seed 7 | -50.24 | -54.1 | -52.59 | 107.8 | 1.703 | 1012 | 32 | 0.9562 | 151.6 | met |
| seed 8 | -52.51 | -70.05 | -52.65 | 98.22 | 1.785 | 1007 | 32 | 0.9509 | 159.9 | met |
| seed 9 | -51.79 | -62.37 | -52.26 | 104.4 | 1.722 | 1009 | 34 | 0.932 | 159.8 | met |
| seed 10 | -48.92 | -51.66 | -52.29 | 115.4 | 1.708 | 1014 | 29 | 0.9838 | 163 | met |
| least of the seeds | -52.51 | -74.34 | -53.16 | 98.22 | 1.602 | 999.5 | 23 | 0.8794 | 151.6 | |
| greatest of the seeds | -43.9 | -44.46 | -52 | 126.8 | 2.045 | 1017 | 41 | 1.038 | 176.1 | |
| sigma of the seeds | 2.697 | 9.867 | 0.3649 | 8.078 | 0.1341 | 5.168 | 4.945 | 0.04445 | 7.738 | |

## chain_200k at tt

| sample | thd_dbc | hd2_dbc | hd3_dbc | amp_mv | itun_ua | f_osc_khz | ref_code | f0_c27_over_fosc | cpu_s | against the limits |
|---|---|---|---|---|---|---|---|---|---|---|
| nominal | -52.63 | -65.09 | -52.92 | 86.32 | 0.343 | 200.7 | 13 | 1.163 | 194.9 | met |
| seed 1 | -50.4 | -55.1 | -52.22 | 85.94 | 0.3467 | 200 | 16 | 1.126 | 192.9 | met |
| seed 2 |  |  |  |  |  |  |  |  |  | **run failed or not finished** |
| seed 3 | -52.7 | -66.4 | -52.92 | 80.01 | 0.3302 | 202 | 13 | 1.157 | 186.9 | met |
| seed 4 | -45.02 | -45.69 | -53.48 | 90.79 | 0.3633 | 201 | 9 | 1.219 | 180.2 | met |
| seed 5 | -42.96 | -43.43 | -52.93 | 98.22 | 0.383 | 200.5 | 13 | 1.162 | 187.4 | met |
| seed 6 | -47.24 | -48.57 | -53.06 | 81.05 | 0.2905 | 204.1 | 28 | 0.9874 | 196 | met |
| seed 7 | -49.62 | -52.4 | -52.9 | 76.97 | 0.2957 | 201.6 | 22 | 1.051 | 174.3 | met |
| seed 8 | -50.28 | -54.13 | -52.62 | 71.16 | 0.3273 | 201.5 | 19 | 1.085 | 170.7 | met |
| seed 9 | -50.05 | -54.52 | -52 | 76.23 | 0.3159 | 202.4 | 22 | 1.054 | 176.4 | met |
| seed 10 | -50.87 | -54.53 | -53.34 | 87.85 | 0.3115 | 201 | 14 | 1.145 | 181.5 | met |
| least of the seeds | -52.7 | -66.4 | -53.48 | 71.16 | 0.2905 | 200 | 9 | 0.9874 | 170.7 | |
| greatest of the seeds | -42.96 | -43.43 | -52 | 98.22 | 0.383 | 204.1 | 28 | 1.219 | 196 | |
| sigma of the seeds | 3.109 | 6.655 | 0.4826 | 8.363 | 0.03057 | 1.214 | 5.916 | 0.07125 | 8.531 | |

