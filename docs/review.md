# Design review: what shows each finding fixed

The ids are those of the plan's design review (R1 .. R14) and of a second review of the plan
(S1 .. S3). Each line names the test or run that shows the finding, and its result. Figures are
from the schematic (xschem netlists of the leaves, kit models, one nominal sample) in the run
named; none is from an extracted layout or from the model. "Run B" is `make results` (`signoff
run signoff/bident_sine.toml`) at commit 7f88ac0, 2026-12-22. "Run D" is the same at 9d4dda2,
2026-12-23: its figures are run B's except those of `whole` (START at 20 us, a 5 ns step) and of
ota_in_tri at ss_cold (its record lengthened); the README's results table holds run D's figures
per row and corner.

| id | finding | shown by | result |
|---|---|---|---|
| R1 | no common-mode control of the oscillator's capacitor nodes | `osc_cm` (row osc_cm_pm); `osc_hold` (sink 3 % low, triangle amplitude at 200 us against 10 us, row osc_hold_drift, +-2 %); `osc_start` from power-up with VCP/VCN precharged by RST_N | run B: osc_cm_pm 65.8 / 76.8 / 62.4 deg (tt / ss_cold / ff_hot); osc_hold_drift 0.43 / **3.48 (missed)** / 1.44 %; osc_start 3.79 / 4.83 / 2.96 us. osc_hold at ss_cold is open on `signoff/pending`, with the attempts in docs/notes/osc-ss-cold-start.md |
| R2 | pin load on biquad 3's integrating node | the 0.5 pF per-side load in `chain.py` (AC sweeps and transients), `whole.sp`, `filter_ac.sp`, `pkdet_*.sp`; biquad 3's C1 counts it (`spice/filter.spice`, `spice/biquad.spice`); row amp_1m | run B: amp_1m 110.1 / 81.3 / 129.9 mV (met, thin at both ends). `make load-sweep` (benches/load_sweep.sp, `signoff sim ... load_sweep --corner tt`, code 27, about 1 MHz): f0 1041 / 1018 / 994 / 972 / 960 kHz at 0 / 0.25 / 0.5 / 0.75 / 1 pF a side; gain at the 0.5 pF tone -0.31 / -0.04 / 0 / -0.21 / -0.62 dB; peak gain -9.30 / -9.13 / -9.15 / -9.33 / -9.64 dB |
| R3 | CI time | README: each bench's wall time per corner in the last signoff run; `chain.py` prints its CPU time (cpu_s, per step) | not met. CI at 883ae3e closed 78 passed, 1 failed after 2510 s: the failed suite is taken to be the signoff run, with `whole` past its 30 min time-out (it had used 25.8 min wall at tt in the clean-clone run at 05ddbb4; docs/notes/ci-whole-time-out.md). `whole` now records 84 us at a 5 ns step with KLU and START at 20 us, instead of 2 ns: 618 s of CPU at tt for 68 us beside two other runs (budget 15 min); its time-out is 45 min. Run D (`make results` at 9d4dda2) took 37.3 min in its spec check on 8 cores, on a machine slower than in run B (the same chain runs took about 1.5 times as long): whole 19.0 / 14.0 / 22.4 min wall (tt / ss_cold / ff_hot), its ff_hot run starting at 14.9 min, when a chain run freed a worker; chain_1m 985 s and chain_200k 886 s of CPU at tt (budget 300 s; trims, AC sweeps and the chain transient all run the whole core). The chain time-outs are 30 min (chain_200k at ss_cold ran 18.3 min). The deck benches print no CPU time of their own. Listed on `signoff/pending` (ci_time) |
| R4 | delta below the detector's offset | `pkdet_droop` prints offset_over_delta (row pkdet_offset, <= 0.5) | run B: 0.137 / 0.054 / **3.41 (missed)**, one nominal sample. The cause (the decision off the OTA balance, leaky lvt switches at ff, 105 C) is in docs/notes/pkdet-trip-not-a-ratio.md; the schematic change tried met this row but lost pkdet_hit at ss_cold and was not kept. The 20-seed run is not built. Pending |
| R5 | one-sided DAC reach; centre and reset code 27 | reset code 27 in `rtl/cal_ctrl.sv` (tests/rtl/tb_cal_ctrl.sv; `whole` prints code_first); `chain.py` prints ref_code at each corner; row filter_track (f0 at code 27 over eq. 5 within x0.80 .. x1.25) | run B: ref_code chain_1m 31 / 34 / 47, chain_200k 16 / 14 / 38 (tt / ss_cold / ff_hot; inside 6 .. 57); whole code_first 27 at every corner, then 3 / 3 / 4 code steps (run D: 4 / 3 / 5 in its 84 us record); filter_track 0.999 / 0.861 / 1.031 |
| R6 | THD budget by amplitude | `chain.py` and `whole_post.py` print hd2_dbc and hd3_dbc beside thd_dbc; row ota_hd3 (OTA HD3 <= -58 dBc) | run B: chain_1m THD -51.52 / -48.98 / -52.91 dBc with HD3 -51.66 / -49.04 / -53.50 and HD2 -104.3 / -79.2 / -63.4; ota_hd3 -61.5 / -58.9 / -59.5 (met) |
| R7 | reference and rounding | model_search | not yet: the model is not built (pending: model_search) |
| R8 | long hold at 105 C; a failed search looked like success | `pkdet_droop` (droop of the held value at both ends of the amplitude range, signed; row pkdet_droop); tb_cal_ctrl: no hit in pass 2 gives CODE = c1 | run B: droop_v_per_s 0.013 / 0.013 / 0.287 V/s (met, only downward drift seen; at ff_hot it is the clear switch's junction leakage, docs/notes/pkdet-trip-not-a-ratio.md); tb_cal_ctrl failures = 0. logic_tb cases with droop: not yet (logic_tb around the model is pending) |
| R9 | timing in tone periods; DONE on CAPSEL edges | tests/rtl/tb_cal_ctrl.sv (make rtl-test): a 10 kHz tone, CAPSEL edges, a stopped tone (watchdog) | make rtl-test: failures = 0, with a CAPSEL edge after a search and one in mid-search (the search is abandoned at code 27 and DONE stays low). These run on a behavioural stand-in of the chain; logic_tb around the model is pending |
| R10 | three CMFB loops in parallel | one `cmfb` leaf per integrating node (`spice/biquad.spice`); `cmfb` breaks each node's loop with every OTA in place, 12 margins (6 nodes, low and high control) | run B: cmfb_pm 64.97 / 73.95 / 64.44 deg (met) |
| R11 | factor of 2 in Gm and f0 | eq. (2), (3) for the half circuit in `spice/biquad.spice` and `ota_lin` (gm_ratio_eq2); `filter_ac` f0_ratio_eq5 and `chain.py` f0_c27_over_fosc | run B: filter_ac f0 at code 27 over eq. (5) 0.999 / 0.861 / 1.031; chain_1m f0_c27/f_osc 0.965 / 0.937 / 0.837; ota_lin gm_ratio_eq2 0.899 at tt |
| R12 | osc_start could not fail | `benches/lib/start_time.py` (third TONE edge whose period is within 5 % of the steady one); tests/test_start_time.py runs tests/cases/osc_stuck.sp (latch held stuck), which must fail the measure | unit tests pass; run B: osc_start 3.79 / 4.83 / 2.96 us |
| R13 | ota_in's headroom on the triangle | `ota_in_tri`: ota_in driven by the triangle, tail and pair margins and compression; rows ota_in_tail, ota_in_pair | run B: tail margin 113.9 mV tt, 219.6 ff_hot; compression 0.021 dB tt; ss_cold gave no value in run B (the transient ended before TONE's 7th rise); after the transient was lengthened (commit 3dfddc7, `signoff sim ... ota_in_tri --corner ss_cold`): tail 27.0 mV, pair 388.5 mV, compression 0.17 dB (met); run D read the same at ss_cold |
| R14 | idd_1m of a smaller circuit | chain_1m carries pkdet and prints each block's current (idd_bias, osc, dac, filt, pkd, buf) | run B: idd_1m 266.3 uA at tt, pkdet 11.0 uA of it; the logic's share is not yet included (pending: idd_1m_logic) |

## Second review of the plan

| id | case | shown by | result |
|---|---|---|---|
| S1 | in pass 1, HIT compared the crest with a held value that follows the same crest, so HIT measured the detector's lag, not the step between codes | the detector compares with its hold frozen and updates it afterwards (UPD, `xschem/pkdet.sch`, `rtl/cal_ctrl.sv`); `pkdet_step` applies known amplitude steps (+2.4 %, 0, -2.4 % and the hold-down case) at 100 kHz and 1 MHz and counts wrong HIT decisions (row pkdet_hit, max 0) | fixed: run B hit_errors 0 at tt, ss_cold and ff_hot; the bench now fails on a missing or undecided HIT (tests/test_pkdet.py) |
| S2 | the leakage limit was set at 1 MHz; a code step lasts 160 us at 100 kHz | the limit set for the 160 us step: `pkdet_droop` holds 160 us and prints droop_v_per_s (row pkdet_droop, max 0.3 V/s); model_search at 100 kHz and 1 MHz with droop measured at each | detector part met: run B 0.287 V/s at ff_hot, only downward drift seen; model_search not built (pending: model_search) |
| S3 | a START strobe shorter than a CLK period could be lost while DONE showed the old result | `rtl/cal_ctrl.sv` catches START's rising edge in a flop clocked by START, which forces DONE low at once and holds the request until the state machine takes it; tb_cal_ctrl gives a 200 ns strobe between CLK edges | fixed: make rtl-test, DONE low 20 ns after the edge, the search starts and completes (failures = 0) |

## Review of the first cut (D1 .. D10)

Figures below are from the schematic, with biquad 2 extracted in the benches that hold the
filter (cmfb, filter_ac, the chains, whole). "Run S" is `.ci/run` on a copy of the working tree of
2026-12-23 06:26 UTC (its `signoff run`); "tree of HH:MM" is a `signoff sim` run of the working
tree at that time on 2026-12-23, while the change was made; the README's results table holds the
clean-clone CI run's figures.

| id | finding | shown by | result |
|---|---|---|---|
| D1 | the oscillator's periods irregular beside its neighbours | `osc_reg` (bias, osc, dac6 and pkdet on the real lines; code 27 -> 0 -> 63 through the kit buffers with CLR and UPD toggling; 2 uA and 0.4 uA; `benches/lib/periods.py`), row osc_irregular (periods more than 5 % off the mean over at least 40, max 0) | cause 1 found and fixed: the detector's CLR dumped its hold capacitor into the shared VCM ladder, which also made VH and VL (-0.22 .. -0.26 V for ~2 us at ff_hot): the oscillator has its own threshold string (docs/notes/osc-shared-ladder.md) and the detector clears into a local follower (docs/notes/pkdet-ratio-by-capacitance.md). Cause 2, runt bursts whose count follows the time step (the SR latch landed on its metastable root in one accepted step), is the simulator's, mitigated by chgtol = 1e-16 and finer steps, not removed (docs/notes/osc-latch-timestep.md). osc_irregular 0 at tt and ss_cold; at ff_hot 22 (osc_reg alone, tree of 07:00) and 103 (run S), all runts at 0.4 uA: on `signoff/pending`. tone_code_step: osc_reg shows no period more than 2.4 % off at either code step at tt and ss_cold (worst -1.88 / -2.38 %). chain_200k at ff_hot now gives a value (thd_200k -51.75 dBc, run S) |
| D2 | the amplitude window spent by the supply | the triangle's height 2 I_B R_U from the oscillator's own string (no longer 0.2 VDD); amp_1m at every corner; amp over seeds in `make mc` | the height no longer follows VDD. amp_1m (chain_1m) 114.2 / 103.8 / 103.6 mV at tt / ss_cold / ff_hot (run S; limits 80 .. 130: 24, 24 and 26 mV from the nearer limit), against 110.1 / 81.3 / 129.9 in run D. Over seeds: `make mc`, docs/mc.md |
| D3 | a phase margin taken on a railed amplifier | `vi_loop` prints vi_a1_rail_mv and vi_a2_rail_mv and no margin when either is negative (rows vi_a1_rail, vi_a2_rail); vi_conv's second amplifier now a common-source stage (docs/notes/osc-vi-headroom.md) | vi_a1_rail 369.7 / 211.9 / 402.6 mV, vi_a2_rail 509.6 / 494.9 / 427.6 mV, vi_pm 81.7 / 76.9 / 83.9 deg (tt / ss_cold / ff_hot; tree of 07:00, run S the same); a deck with the amplifier starved read -151.6 mV, no margin, exit 1 |
| D4 | the detector's decision not a ratio; mismatch swamps it | pkdet redesigned: the hold stored through the comparison's own path, delta a MIM ratio (docs/notes/pkdet-ratio-by-capacitance.md); rows pkdet_offset (every corner) and pkdet_offset_mc (20 fixed seeds; signoff run judges seeds at typical) | met at nominal at every corner (offset_over_delta 0.080 / 0.079 / 0.116, delta 5.2 .. 5.4 %, droop 0.005 / 0.005 / 0.031 V/s; pkdet_hit 0 at every corner); not over 20 seeds (tt worst of 19 0.434 and one seed with no figure, .ci/run at 1a76690; ss_cold 12 of 20 with no figure by signoff sim: the update does not settle against the comparators' offsets; ff_hot worst of 19 0.408): on `signoff/pending` with 20 attempts recorded |
| D5 | the oscillator's common-mode trim runs out at -40 C | `osc_hold` (row osc_hold_drift), which also prints the trim's position in its range; `osc_cm` (row osc_cm_pm) | osc_hold_drift -0.14 / -0.26 / 0.19 % (tree of 07:00; run S -0.26 worst), over 10 seeds at tt -0.84 .. 1.00 % (trim 7.8 .. 13.6 % of I_chg against a top of ~20 %); osc_cm_pm 74.0 / 75.1 / 72.5 deg (run S worst 72.5). The 10-seed run is in CI as row osc_hold_drift_mc (seeds judged at typical). The wider trim moved f_osc per uA at ff_hot (D10) |
| D6 | CI's cost | trims on bias and oscillator alone and the AC sweeps in one ngspice run (the code through the kit buffers) (`benches/chain.py`: chain_1m at tt 115 .. 135 s of CPU against 210 s before, tree of 2026-12-23); faults aimed at short benches (cmfb_line_cap_typo on cmfb; the layout's on LVS); mismatch on short benches (ota_lin, filter_ac, pkdet_droop, osc_hold); the README's CPU table (`make cpu`) | chain_1m at tt 115 .. 135 s of CPU (trims 11 s, AC 20 s, transient 85 .. 98 s) against 210 s with the whole core in every step, tree of 2026-12-23. CI on a clean clone with an empty HOME: 23.5 min wall at 1a76690 (136.7 min of CPU) and 24.3 min at a132914 (130.7 min of CPU), 129 passed, 0 failed each, under the 30 min aim (run S, beside two design runs: 40.7 min). Per bench: the README's CPU table (`make cpu`) |
| D7 | `make sim` fails on a fresh machine | `make deps` (tools/deps.sh: numpy, matplotlib, pip then Debian's package) run by `make sim` and `.ci/run` | `make sim` on a clean clone at 1a76690 with an empty HOME, on a machine without matplotlib: `make deps` installed it, the whole bench ran (13.1 min wall) and the plot was written (THD -53.12 dBc, 110.1 mV; docs/plots/whole_tt.png is that record's plot) |
| D8 | margins that one more condition would cross | `make crossings` (crossings/crossings.toml: five crossings; docs/crossings.md); ota_in's tails on their own 32/2 line and a 24/0.5 pair (docs/notes/filter-ota-in-tail-margin.md) | ota_in_tail 20.7 mV at ss_cold (.ci/run at a132914) and 39.9 at x_ss_cold_lv (was 27 at ss_cold, -16 after the threshold change); osc_start at x_ss_hot_lv 3.87 us (was 4.89 against 5). `make crossings` (docs/crossings.md) met every row at the five crossings except filter_track 1.251 and ota_hd3 -57.0 dBc at x_ss_rc_low, osc_hold_drift 2.90 % at x_ss_hot_lv and osc_span_low (no value) at x_ff_rc_high: listed on `signoff/pending` (crossings), not mended |
| D9 | mismatch brings back the even harmonics | `ota_lin` prints hd2_dbc; row ota_hd2 (<= -60 dBc over 10 seeds): the OTA's translinear loop P1-P4 makes it (docs/notes/filter-ota-hd2-mismatch.md, four attempts); `make mc` records the chain's HD2 | ota_hd2 over 10 seeds: worst -45.4 dBc at tt (.ci/run at 1a76690), -44.6 at ss_cold and -47.1 at ff_hot (signoff sim, tree of 05:55), 5 of 10 outside at each: on `signoff/pending` after four attempts; `make mc` at tt (stopped part-way, docs/mc.md): chain_1m HD2 -47.9 .. -62.4 dBc with THD -46.7 .. -51.4 over 7 seeds; chain_200k THD up to -40.5 dBc (HD2 -40.7), over the -42 row |
| D10 | mismatch moves f0 against f_osc | rows filter_track and filter_track_mc (the filter's side, 10 fixed seeds); ref_1m and ref_200k (`benches/chain.py --ref`: the chains' I_TUN trim and AC sweeps alone) with rows ref_code_1m, ref_code_200k (6 .. 57, every corner), ref_code_1m_mc, ref_code_200k_mc (10 fixed seeds) and track_1m, track_200k (f0 at code 27 over f_osc, x0.80 .. x1.25, every corner); `make mc` | The reference code sat at 34 at 1 MHz, tt, not 27: the filter does not follow R_S C over the corners as the oscillator follows R1 C_o (the OTA's 2/gm beside R_S). dac6's a raised to 1.20 (81 -> 75 diode units) centres it: ref_1m 27 / 33 / 49, ref_200k 13 / 20 / 38 (tt / ss_cold / ff_hot), f0 at code 27 over f_osc 1.001 / 0.947 / 0.821 and 1.163 / 1.074 / 0.904; chain rows met at the three corners (signoff sim, tree of 2026-12-23 10:00, docs/notes/filter-ref-code-centre.md). Over 10 seeds at tt: 23 .. 41 at 1 MHz; at 200 kHz 9 .. 28 on 9 seeds and one seed without a value (the simulator's latch effect, D1). By signoff sim at ff_hot, 1 MHz, 40 .. 63 (two seeds over 57): on `signoff/pending` (ref_code_range), four attempts in the note |

## Review of the model, the logic and the drawn biquad (D11 .. D18)

Figures below are `signoff sim signoff/bident_sine.toml BENCH --corner C --samples 0` runs of the
tree named, nominal, schematic leaves with biquad 2 from its redrawn, extracted layout (where
"schematic" is said, biquad 2 came from spice/biquad2.spice, which carries none of the drawn
wiring: its f0 then sits ~1.34 times above biquads 1 and 3, so those chain figures are not the
product's); seeded figures name their run. D13, D14, D16 and D17 are the calibration loop's and are
not yet addressed (signoff/pending).

| id | finding | shown by | result |
|---|---|---|---|
| D11 | mismatch at the slow corner breaks the THD row (HD2 made in biquads 2 and 3) | the current plan changed (I_C = 2 I_DAC, R_S raised at the same Gm, cascoded sinks; docs/notes/filter-current-plan.md, nine attempts); `filter_hd` (benches/filter_hd.py: the filter alone on a clean sine at 200 kHz and 1 MHz, HD2 at each biquad's node 1; row filter_hd2, <= -60 dBc, 10 seeds at every corner); `make mc` (docs/mc.md) | not met. filter_hd over seeds (schematic, tree of 1b5efce): worst HD2 at the output -45.4 / -31.4 / -45.0 dBc (tt 10 seeds / ss_cold 6 / ff_hot 10); with biquad 2 extracted (the design of 6498ea3, 3 seeds a corner): -48.1 / -44.4 (2 seeds) / -49.6; the chain over 7 (1 MHz) and 8 (200 kHz) seeds at ss_cold (docs/mc.md): THD -44.8 .. -49.2 dBc at 1 MHz, at 200 kHz -34.1 on seed 7 and -42.5 .. -50.9 on the others; made in the OTAs alone: biquad 3's gm3 by its translinear loop (D9's mechanism), biquad 2 by the sinks' mismatch (DC offsets of tens of mV at the nodes, +175 mV on the worst seed) together with the input stage's (docs/notes/filter-hd2-where.md). Sinks 4/2 with the CMFB diode at 1/2 gave 5 .. 9 dB less on two seeds in scratch, not made (the CMFB line's load). chain_1m nominal, tree of 42a9d44: THD -55.0 / -49.9 / -55.4 dBc; idd_1m 328.4 uA at tt (335.8 with the logic's 7.4, limit 380); ota_lin over 10 seeds at tt, schematic: HD2 worst -51.2 dBc (-45.4 before), ota_hd3 -63.8 dBc nominal |
| D12 | the search ends above the reference code (the gain rises with the code) | the nodes' loss cut (cascoded sinks on a local VNC, 80/2 output cascodes, C_S across R_S; docs/notes/filter-current-plan.md); `filter_gain` (benches/filter_gain.py: the chain's AC peak gain at codes 0 .. 63 and each biquad's Q; row gain_flat, <= 0.25 dB, every corner) | not met. filter_gain on the schematic (tree of 6037507): 0.099 / 0.518 / 0.812 dB at 1 MHz (tt / ss_cold / ff_hot; Q 1.51 .. 1.55 / 1.39 .. 1.40 / 1.63 .. 1.73); with biquad 2 extracted (tree of 42a9d44) 0.327 / 0.287 / 1.048 dB. Cause: the OTA's excess phase at f0 changes over the code, the D1/D2 pole (fixed by I_B, slower when hot) against the R_S C_S lead (R and C corners); three attempts in docs/notes/filter-gain-slope.md. The search row itself stays with the loop's half |
| D13 | the reference code is found for a tone the chain does not make | - | not yet addressed (signoff/pending d13_tone_where_made); chain_1m prints f_out beside f_osc: 980.8 against 989.9 kHz at ss_cold (tree of 42a9d44) |
| D14 | the search's "100 kHz" and "1 MHz" are currents | - | not yet addressed (signoff/pending d14_search_tones) |
| D15 | the tracking budget is spent at the 100 kHz end | vi_conv's copy MTCP self-cascoded (docs/notes/filter-dac-copy-cascode.md); dac6's copy MPCP and diode MPIN self-cascoded; R_S centred (docs/notes/filter-tracking-range.md); ref_100k with rows ref_code_100k and track_100k at every corner | nominal met: ref_100k codes 10 / 8 / 46 and f0 at code 27 over f_osc 1.207 / 1.221 / 0.842; ref_1m 24 / 18 / 52 and 1.034 / 1.095 / 0.808 (tt / ss_cold / ff_hot, tree of 42a9d44); ref_100k over 5 seeds at ss_cold: codes 6 .. 37, f0 over f_osc up to 1.256 (seed 5, over x1.25). The ~20 % rise of f0 over f_osc from 1 MHz to 100 kHz is the output pair P3's gm/Id against the diode P1's (18 % from 0.4 to 4 uA), not made smaller; over seeds: docs/mc.md |
| D16 | a CAPSEL 0 -> 1 edge stops the oscillator | - | not yet addressed (signoff/pending d16_capsel_restart); the filter's side of the edge recovers in ~230 us at 0.1 uA, ss_cold (docs/notes/filter-dead-op.md) |
| D17 | osc_cm at CAPSEL = 1 never in CI | - | not yet addressed (signoff/pending d17_osc_cm_capsel1) |
| D18 | a second, dead DC state of the filter's AC deck | the state named: no DC state, ngspice's 10 us transient op, the power-up before dac6 settled (docs/notes/filter-dead-op.md); the AC decks fall back on a 1 ms settled power-up (optran) and refuse a peak under -30 dB; `filter_powerup` (a 10 us and a 200 us ramp and a 5 us dip, 0.1 uA, code 0; row filter_powerup, 10 seeds at every corner) | met at ss_cold over 10 seeds on the OTA of ff3ba28 (dead_cases 0, wake 53 .. 61 us after the 10 us ramp); the seed 8 case now gives -12.9 dB at code 0. On the present design (6498ea3, biquad 2 extracted, `--samples 2`): dead_cases 0 at tt, ss_cold and ff_hot on the nominal sample and seeds 1, 2 (ss_cold wake 64 .. 67 us); the 10-seed row not yet run on it |
