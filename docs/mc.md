# Mismatch of the chain

Written by tools/mc.py (`make mc`) from `signoff sim signoff/bident_sine.toml BENCH --corner C --samples 10` at ss_cold (signoff's fixed seeds), at commit c5dc5de with uncommitted changes, written from the sample folders in build/mc at 2026-12-24 04:05 UTC (a sample without figures had not finished or failed). Figures are from the schematic (xschem netlists of the leaves, kit models with mismatch) with biquad 2 extracted, not from the model. Not in CI. Each sample is read against the specification's limits on the figure (thd <= -42 dBc; amp_1m 80 .. 130 mV) and the reference code's window 6 .. 57. The samples were run from 02:33 UTC on the tree of 424b955 (the design of 6498ea3: R_S 0.69/260, ota_in's R_S 0.69/505, biquad 2 redrawn), two benches at once at 3 cores each beside the clean-clone CI run, and stopped at 04:05 UTC for lack of time: seeds 6 (chain_1m), 9 and 10 (both) had not finished and are not failures of the circuit. 20 seeds at tt, ss_cold and ff_hot (make mc) were not run: about 21 h of CPU at these benches' 10 .. 19 min a sample. The reference codes over seeds at 100 kHz and at ff_hot (tools/mc.py --benches ref_100k,ref_1m --corners ss_cold,ff_hot) were not run either.

## chain_1m at ss_cold

| sample | thd_dbc | hd2_dbc | hd3_dbc | amp_mv | itun_ua | f_osc_khz | ref_code | f0_c27_over_fosc | cpu_s | against the limits |
|---|---|---|---|---|---|---|---|---|---|---|
| nominal | -51.24 | -70.49 | -51.43 | 92.95 | 2.207 | 989.9 | 19 | 1.095 | 1127 | met |
| seed 1 | -48.25 | -55.17 | -49.42 | 79.3 | 2.078 | 994.2 | 28 | 0.9874 | 1134 | missed: amp_mv 79.3 |
| seed 2 | -45.7 | -47.59 | -50.42 | 107.6 | 2.106 | 993 | 19 | 1.092 | 1148 | met |
| seed 3 | -44.76 | -45.66 | -52.31 | 83.11 | 1.996 | 996.9 | 22 | 1.053 | 1285 | met |
| seed 4 | -49.22 | -51.23 | -53.6 | 89.34 | 2.194 | 991.1 | 20 | 1.078 | 940.5 | met |
| seed 5 | -47.27 | -49.8 | -50.93 | 104.1 | 2.537 | 974.2 | 14 | 1.174 | 1195 | met |
| seed 6 |  |  |  |  |  |  |  |  |  | **run failed or not finished** |
| seed 7 | -45.01 | -46.91 | -49.65 | 107.2 | 2.262 | 984.8 | 15 | 1.161 | 1024 | met |
| seed 8 | -45.53 | -47.96 | -49.37 | 94.47 | 2.262 | 983.8 | 16 | 1.126 | 917.7 | met |
| seed 9 |  |  |  |  |  |  |  |  |  | **run failed or not finished** |
| seed 10 |  |  |  |  |  |  |  |  |  | **run failed or not finished** |
| least of the seeds | -49.22 | -55.17 | -53.6 | 79.3 | 1.996 | 974.2 | 14 | 0.9874 | 917.7 | |
| greatest of the seeds | -44.76 | -45.66 | -49.37 | 107.6 | 2.537 | 996.9 | 28 | 1.174 | 1285 | |
| sigma of the seeds | 1.726 | 3.215 | 1.61 | 11.62 | 0.1763 | 7.832 | 4.845 | 0.06474 | 135.8 | |

## chain_200k at ss_cold

| sample | thd_dbc | hd2_dbc | hd3_dbc | amp_mv | itun_ua | f_osc_khz | ref_code | f0_c27_over_fosc | cpu_s | against the limits |
|---|---|---|---|---|---|---|---|---|---|---|
| nominal | -53.04 | -66.65 | -53.25 | 88.7 | 0.4087 | 199.4 | 14 | 1.144 | 984.5 | met |
| seed 1 | -47.38 | -49.21 | -52.04 | 66.91 | 0.3518 | 202.5 | 35 | 0.9288 | 1069 | met |
| seed 2 | -43.65 | -44.19 | -53.04 | 100.3 | 0.3856 | 199.8 | 15 | 1.133 | 1102 | met |
| seed 3 | -42.51 | -42.93 | -52.93 | 78.55 | 0.3663 | 199.6 | 17 | 1.104 | 1034 | met |
| seed 4 | -43.97 | -44.39 | -54.38 | 88.76 | 0.4158 | 200.1 | 13 | 1.163 | 1056 | met |
| seed 5 | -43.02 | -43.85 | -50.58 | 100.9 | 0.4692 | 199.6 | 11 | 1.187 | 975.7 | met |
| seed 6 | -50.87 | -54.1 | -53.69 | 93.64 | 0.3786 | 200.1 | 8 | 1.224 | 1057 | met |
| seed 7 | -34.07 | -34.44 | -45.06 | 103.5 | 0.418 | 199.5 | 12 | 1.177 | 1054 | missed: thd_dbc -34.07 |
| seed 8 | -43.78 | -45.17 | -49.41 | 89.35 | 0.4203 | 199.4 | 13 | 1.164 | 971.8 | met |
| seed 9 |  |  |  |  |  |  |  |  |  | **run failed or not finished** |
| seed 10 |  |  |  |  |  |  |  |  |  | **run failed or not finished** |
| least of the seeds | -50.87 | -54.1 | -54.38 | 66.91 | 0.3518 | 199.4 | 8 | 0.9288 | 971.8 | |
| greatest of the seeds | -34.07 | -34.44 | -45.06 | 103.5 | 0.4692 | 202.5 | 35 | 1.224 | 1102 | |
| sigma of the seeds | 4.775 | 5.585 | 3.033 | 12.45 | 0.0376 | 1.02 | 8.315 | 0.09071 | 45.25 | |

