# Bench times

Each bench's wall time per corner in the last signoff run of each configuration (written by
`make summary`, tools/summary.py), and each bench's CPU time at typical against the
architecture's budgets (written by `make cpu`, tools/cpu.py). The README's results tables come
from the same signoff runs.

## bident_sine

<!-- times bident_sine: begin (written by tools/summary.py from the last signoff run; do not edit) -->
From `signoff run signoff/bident_sine.toml` at commit e56524f, 2026-12-23 19:27 UTC.

Wall time of each bench's run (minutes, the runs sharing 8 cores, so longer than the CPU time of a run alone):

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| osc_span | 1.0 | 0.9 | 1.0 |
| osc_start | 0.3 | 0.3 | 0.4 |
| osc_cm | 0.1 | 0.1 | 0.1 |
| vi_loop | 0.0 | 0.0 | 0.0 |
| osc_hold | 2.7 | 2.3 | 2.5 |
| cmfb | 1.6 | 1.9 | 1.4 |
| filter_ac | 0.2 | 0.3 | 0.2 |
| load_sweep | no row: not run | no row: not run | no row: not run |
| ota_lin | 0.0 | 0.0 | 0.0 |
| ota_in_tri | 0.8 | 0.8 | 0.8 |
| pkdet_step | 1.2 | 1.2 | 1.1 |
| pkdet_droop | 0.8 | 0.8 | 0.7 |
| logic_smoke | no row: not run | no row: not run | no row: not run |
| chain_200k | 5.7 | 4.5 | 6.0 |
| chain_1m | 4.9 | 5.6 | 6.0 |
| ref_200k | 0.9 | 0.7 | 1.3 |
| ref_1m | 0.7 | 1.2 | 1.1 |
| model_search | not run | not run | not run |
| model_agree | 5.0 | not run | not run |
| logic_tb | 1.7 | not run | not run |
| flow | 3.5 | not run | not run |
| whole | 15.5 | 14.7 | 20.7 |
| osc_reg | 8.4 | 7.9 | 8.6 |
| bias_startup | 0.0 | 0.0 | 0.0 |
| chain_100k | no row: not run | no row: not run | no row: not run |
| chain_500k | no row: not run | no row: not run | no row: not run |
| chain_100k_c32 | no row: not run | no row: not run | no row: not run |
| chain_200k_c32 | no row: not run | no row: not run | no row: not run |
| chain_500k_c32 | no row: not run | no row: not run | no row: not run |
| chain_1m_c32 | no row: not run | no row: not run | no row: not run |
| pkdet_params | no row: not run | no row: not run | no row: not run |
<!-- times bident_sine: end -->

## biquad

<!-- times biquad: begin (written by tools/summary.py from the last signoff run; do not edit) -->
From `signoff run signoff/biquad.toml` at commit e56524f, 2026-12-23 19:27 UTC.

Wall time of each bench's run (minutes, the runs sharing 8 cores, so longer than the CPU time of a run alone):

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| biquad_cmfb | 0.2 | 0.3 | 0.2 |
<!-- times biquad: end -->

## CPU per bench

<!-- cpu: begin (written by tools/cpu.py; do not edit) -->
<!-- cpu: end -->
