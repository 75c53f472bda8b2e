# model: the real-number model and the logic bench around it

**What it is.** `model/osc_model.sv`, `model/filter_model.sv`, `model/pkdet_model.sv`: the
analog part as its equations, for Icarus Verilog 13 (`iverilog -g2012`), with `rtl/cal_ctrl.sv`
run around it by `tests/logic/tb_logic.sv` (command bench `tests/logic/run_logic_tb.py`,
bench logic_tb, figures failures and x_outputs). Parameters come from one plain text file,
`tests/cases/model_params_tt.txt` (read by `model/model_params.svh` at time 0; a missing path,
file or name, a line that is not `name = value`, or a name given twice stops the run with
`$fatal`, exit status 1; there are no defaults). The first cut's file was typed from the
schematic runs at tt of 2026-12-23. Since then benches/model_search.py writes the files of the
search row (model_1m.txt, model_100k.txt in each run folder) from block runs of that corner and
sample (docs/notes/model-search-gain-slope.md), and the filter takes f0 and the gain at
measured anchor codes, a straight line in the DAC's measured current between them (the
description below is of the first cut; model/filter_model.sv's header gives the law now). The
logic bench's file, tests/cases/model_params_tt.txt, holds the filter on its design law (flat
gain, Q = sqrt 2, binary DAC) with the oscillator's tt points, so that a search error there is
the logic's.

**What the model holds.**
- Oscillator, eq. (1): f_osc = kf I_TUN / (2 I_B R1 C_o), kf from two schematic points
  (1.001 MHz at 1.843 uA, 200.7 kHz at 0.343 uA: kf 1.086 and 1.170), linear in I_TUN between
  them and extrapolated outside (0.17 uA reads 100.3 kHz). CAPSEL = 1 divides by 10. The
  differential triangle of peak dV = 0.36 V, TONE high on the rising ramp, reset precharge
  (triangle at -dV, TONE low while RST_N is low). A bench input stops it (the stalled tone).
- Filter, eq. (3)-(6): three Tow-Thomas biquads as state equations (Q = sqrt 2), integrated
  by the trapezoidal rule at 1/128 of the tone period (warping 0.02 %). f0(code) = r0 k(code)
  f_osc with k of eq. (4) and r0 = f0(27)/f_osc from the chain (1.001 at 1 MHz, 1.163 at
  200 kHz, linear in I_TUN). Biquad 1's gain is eq. (6) solved with the chain's measured
  amplitude at the reference code (114.2 mV at 1 MHz gives g1 = 0.391; 86.3 mV at 200 kHz,
  0.296), biquads 2 and 3 unity; the pin load as biquad 3's f0 and gain factors, 1.0 in the
  file since the chain figures carry the load. Reference code = the code whose f0 is nearest
  f_osc (27 at 1 MHz, 13 at 100 kHz).
- Detector: held value raised to the crest only with TRACK = 1 and UPD = 1, zero on CLR, droop
  of either sign (mV/us) between raises; HIT latched when the output exceeds held (1 + eps + off)
  (TRACK = 1) or held (1 - delta + off) (TRACK = 0), cleared by FCLR or CLR; delta 5 %, eps 1 %,
  off = 0.08 delta, all ratios of the held value.

**What it leaves out.** Start-up of the oscillator (it runs from the first step after RST_N),
comparator overshoot apart from what the measured kf and amplitude carry, jitter, supply and
temperature (one tt file), the OTAs' distortion, clipping and CMFB, DAC DNL and mismatch (every
code on the law (4)), spread of Q, the detector's crest-follower time constant, noise and HIT
delay, per-biquad split of the pin load. Extrapolation of kf and r0 below 0.343 uA (the
100 kHz and 10 kHz cases) is a straight line through two points, not a measurement.

**Known answers** (`python3 -m unittest discover -s tests -p test_model.py -t tests`, 18 tests,
~5 s, all pass): f_osc at 1.843, 0.343 and 1.093 uA (1001, 200.7, 616.6 kHz from TONE over 200
periods), CAPSEL x1/10 at 0.17 uA (100.30, 10.030 kHz); the chain's gain at f/f0 = 0.9 .. 1.1
and 3 against eq. (3) within 0.5 %, peak within 0.2 % of f0, -35.5 dB at 3 f0 (eq. 7); HIT just
above and below 1.014 and 0.954 of the held value, both orders; droop +-1.0 mV over 100 us at
+-0.01 mV/us; the parameter file's failures; the runner's reading of a case and its X count
(6 with no reset). Checked by hand that the tests fail on a factor 2 in eq. (1), on Q doubled,
and on the sign of delta swapped.

**Logic bench cases** (model only, no transistors; `python3 tests/logic/run_logic_tb.py`,
2026-12-23, 19 cases, about 80 s on one core). Pass: DONE and the code within 1 of the model's
reference code. Droop is given per code step of pass 2 (16 tone periods).

| case | result |
|---|---|
| search_1m | met: code 27, reference 27 (c1 24, band 22..32 both ways) |
| search_100k | met: code 14, reference 13 (band 9..18 both ways; the band is wider above the peak since k is linear in code and the response is symmetric in log f) |
| search_10k_capsel | met: code 14, reference 13, f_osc 10.03 kHz |
| droop_up_1m (+0.2 mV/step, R8) | missed in the first cut: code 24, reference 27; the down scan had no hit, CODE = c1; met after pass 2 re-takes the peak before each scan: code 27 (`logic-droop-up-fallback.md`) |
| droop_down_1m (-0.2 mV/step, R8) | met: code 28 |
| droop_up_limit_1m, droop_down_limit_1m (+-0.05 mV/step, pkdet's bound) | met: 27, 27 |
| droop_up_limit_100k, droop_down_limit_100k | met: 13, 14 (reference 13) |
| no_hit_pass1 | met: CODE 27, DONE |
| no_hit_pass2 | met: CODE = c1 = 24, DONE |
| tone_stopped | met: CODE 27 by the watchdog, DONE |
| capsel_edge_mid | met: DONE low, CODE 27, idle; START again: code 27 at 100.1 kHz |
| start_short (20 ns) | met: code 27 |
| start_during (mid pass 1 and mid pass 2) | met: code 27, pass 1 entered once |
| start_after_reset_capsel1 | missed in the first run (START lost), met after the fix in rtl/cal_ctrl.sv (`logic-start-lost-capsel-reset.md`): code 14, reference 13 |
| clk_fast_1m, clk_slow_1m (1.1, 0.9 MHz) | met: 27, 27 |
| reset_states (from idle, mid pass 1, mid pass 2, after DONE) | met: CODE 27, DONE 0, idle after each release |

failures = 2, x_outputs = 0 in the first run; failures = 1, x_outputs = 0 after the RTL fix (signoff sim of logic_tb, tree of 2026-12-23 12:45). With pass 2's second re-take and a 20th case, start_after_done (`logic-start-lost-after-done.md`): failures = 0 of 20, x_outputs = 0 (`python3 tests/logic/run_logic_tb.py` on the design-law file, tree of 2026-12-23 16:10).

**Bench notes.** RST_N starts high and falls in the bench: with `reg rst_n = 0` from time 0
Icarus gives no negedge, the tone-domain divider (reset only by RST_N's edge or a TONE edge,
and the model holds TONE low in reset) stays X and no tick ever reaches the state machine.
In the circuit the reset is a level, so this is the simulator's, not the logic's. Icarus 13
also mis-runs a `case` on a string (vvp error `%cmp/u operand width mismatch`): the bench
selects its case by `if` on the name.
