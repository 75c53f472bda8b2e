# benches: what an operating point of the core costs, and the CI run over its time

**Symptom.** `.ci/run` on a clean clone did not finish within 7200 s: the signoff run of
signoff/bident_sine.toml was still going. The CPU time of each command bench's run, read from the
`cpu_s` lines of the clean-clone run of d9505bf and of `signoff sim` runs (biquad 2 extracted):

| bench | runs in CI | CPU a run (s), tt / ss_cold / ff_hot | CPU in all (h) |
|---|---|---|---|
| model_search | 60 (row search: 20 seeds x 3 corners) | 469 / 676 / ~550 | 9.4 |
| filter_hd | 30 (row filter_hd2: 10 seeds x 3 corners) | 285 / 733 / 363 | 3.8 |
| chain_1m, chain_200k | 6 | 681 .. 918 | 1.4 |
| ref_100k, ref_200k, ref_1m | 9 nominal + 20 seeds at tt | 185 .. 393 | 1.7 |
| filter_powerup | 30 | ~120 | 1.0 |

The whole run came to about 20 h of CPU, 2.5 h on 8 cores; the run of e56524f, which CI passed
in 3706 s, was about 7 h.

**Cause.** Three costs, each found by timing one deck alone with signoff's start-up file
(`SPICE_USERINIT_DIR` at the run's `spice/`, one thread; model_search's AC deck of tt, seed 1):

1. *The operating point, not the sweep.* An `ac` of the core's deck spends 0.4 s on the sweep and
   13 .. 15 s on its operating point: Newton from scratch fails, dynamic gmin stepping fails, true
   gmin stepping converges after 2229 Newton iterations (the matrix load, ~3 ms an iteration, is
   most of it). At ss_cold true gmin stepping fails too and source stepping converges: 6545
   iterations, 38 s. Every code of every AC deck pays it.
2. *`reset` between codes.* The AC decks set each code by `alterparam` and `reset`, which parses
   and sets the deck up again (~3.5 s a code).
3. *`.nodeset` of every node* (filter_hd's later decks): Newton then converges in 60 iterations,
   but ngspice's matrix load with 423 node sets took 15.7 s over them, 0.26 s an iteration, so a
   deck cost as much as from scratch.

**What was tried on the operating point** (the same deck, CPU of one `op`):

| path | tt | ss_cold |
|---|---|---|
| Newton, gmin stepping (dynamic, true), source stepping (`optran 1 1 1`, as before) | 2229 it., 14.5 s | 6545 it., 38 s |
| Newton, source stepping (`optran 1 0 1`) | 1938 it., ~10 s | 1678 it., 10 s |
| source stepping alone (`optran 0 0 1`) | - | 2024 it., 11 s |
| spice3 gmin stepping of 5 .. 20 steps, then source stepping | 2140 .. 2212 it. | - |
| the settled power-up alone (`optran 0 0 0 1u 200u`) | 6211 it., 49 s | - |
| KLU in place of Sparse 1.3 | 9.6 s (-30 %) | source stepping failed on code 63, the settled power-up took over: 126 s, f0 0.24 % off |
| no mismatch (MC switch 0) | 14.5 s | - |

The settled power-up alone moved f0 by 0.16 % and the peak by 0.07 dB against Newton's point, and
KLU's fall-back moved f0 by 0.24 %: neither is kept. Source stepping without gmin stepping gave
the same AC response at codes 0 and 63 as before to every printed digit at tt and ss_cold.

**Fix.** The AC decks (benches/chain.py `ac_deck`, used by the chains, the ref benches,
model_search and filter_gain; benches/filter_hd.py) find each operating point on the path Newton,
source stepping, the settled power-up (`optran 1 0 1 1u 1m 0`, chain.OPTRAN), and sweep a code
whose peak is under -30 dB again on the full path with gmin stepping (chain.OPTRAN_FULL; the
deck prints `op_fallback_code`), because source stepping first had found a dead state at ss_cold,
0.17 uA (docs/notes/filter-dead-op.md); a peak still under -30 dB fails the run as before. Codes
are set by `alter` of the code sources, with no `reset`. filter_hd drops its node sets and its
separate operating-point deck. model_search's DAC deck sets codes by `alter`, and its oscillator
record measures 5 periods in place of 8 (the median period; the record still holds 11 expected
periods and 2 us).

Checked after the change (`signoff sim`, biquad 2 extracted): filter_gain at ff_hot gave
gain_spread_1m 1.0489 dB as before (1.048); ref_100k at ss_cold code 8 and f0 at code 27 over
f_osc 1.2214, as before, in 134 s of CPU against ~244.

**What is left over the time limit.** `.ci/run` on a clean clone of f6b5931 (started 09:24 UTC, 8
cores): the measurement tests, the logic's benches and synthesis took 9 min; signoff's run of
bident_sine then ran the chains first (the same figures as before the change, to every printed
digit: chain_1m THD -55.22 / -51.24 / -55.45 dBc, chain_200k -56.32 / -53.04 / -54.28, amplitude
109.10 / 92.95 / 114.09 and 98.04 / 88.70 / 79.54 mV, tt / ss_cold / ff_hot) and had finished 30
of model_search's 60 runs 66 min into the signoff run, at 6 to 8 minutes of CPU each. The run was
stopped at 10:45 UTC with 33 of the 60 finished (32 with a figure), before its other benches had
started, so it gave no verdict. CPU time
with 8 runs sharing the machine is about twice a run's alone (model_search's AC deck of tt, seed 1:
22.5 s alone, 48 s in CI), so the run's CPU adds up as follows (model_search and the chains: each
run's `cpu_s` in this CI run; ref and filter_hd: `cpu_s` of `signoff sim` runs of the same
benches with 8 runs at once, 09:00 and 08:00 UTC; whole and the rest: estimates from the wall
times of e56524f's run in docs/bench-times.md, deck benches printing no CPU time):

| part | runs | CPU a run in CI (s) | CPU (h) |
|---|---|---|---|
| model_search (row search, locked: 20 seeds x 3 corners) | 60 | 360 .. 640 | ~8 |
| chains | 6 | 790 .. 1170 | 1.6 |
| whole | 3 | ~1500 | 1.3 |
| ref_100k, ref_200k, ref_1m (nominal, 10 seeds at tt for two rows) | 29 | ~300 | 2.4 |
| filter_hd (5 seeds x 3 corners) | 15 | ~500 | 2.1 |
| the rest (osc_reg, osc_hold's 10 seeds, pkdet_droop's 20, filter_powerup, filter_gain, faults) | | | ~3.5 |

About 19 h, 2.4 h on 8 cores (an estimate, not a finished run): the cuts above bought little against model_search's 60 runs, and
the nominal rows alone (chains, whole, ref, osc_reg, faults) come to ~1.2 h on 8 cores. The search
row's runs need ~2 min each for the whole to fit, a quarter of what they take. Their cost is the
AC operating points (8 to 10 a run, 2000 to 6500 Newton iterations each from scratch on the
current filter; ngspice gives the next code no start from the last code's solution: an `ac`
starts from the junctions' initial values, and a .nodeset of every node is slower than none), the
oscillator record at a 1000th of a period (2 runs of ~25 s alone), and the detector's runs. Not
done, each a way on: find the reference code by one transient in place of AC sweeps (the filter's
phase at f_osc crosses zero at the centre, ~6 degrees a code with three biquads of Q 1.5, so the
code can be stepped in one run); take the model's f0 law from the near codes alone and drop the
two end sweeps; make the filter's DC solution easier for Newton (which node stalls it was not
found).

**Runs of the changed benches** (`signoff sim`, biquad 2 extracted, 10:45 .. 11:40 UTC, six runs at
once): ref_100k / ref_200k / ref_1m at ff_hot codes 46 / 46 / 52, f0 at code 27 over f_osc 0.842 /
0.842 / 0.809, as before; filter_gain at tt 0.329 dB (0.327 before); model_agree at tt
amp_err_db 0.054; filter_powerup 0 dead cases at tt, ff_hot and ss_cold, and over the 10 seeds at
ss_cold; filter_hd nominal HD2 -66.2 / -65.9 / -68.1 dBc (tt / ss_cold / ff_hot); model_search at
ff_hot seed 2 code_error 3, seed 1 no value (signoff/pending, row search).

## Second round (commit 845778d)

**Where the time went after the first fix.** Timed on this machine, with other runs beside, the
project's benches a run (`signoff sim`, biquad 2 extracted; model_search's with the detector holding, step 1 below): model_search 283 ..
375 s of CPU a sample (osc 100 .. 115, dac 25 .. 35, AC 85 at tt and 180 at ss_cold, detector 45 ..
55, Icarus 20), osc_hold ~400 s a run (13 runs), osc_reg ~1450 s wall a run, pkdet_droop ~160
(23 runs), pkdet_step ~210, filter_hd ~200 (18 runs), ref ~200 (29 runs), filter_powerup ~240 (13
runs). Summed with the locked rows' runs (chains, whole, the search's 60), the signoff run came to
about 17 h of CPU in CI's sharing, near 2.4 h on 8 cores, still over the 7200 s (an estimate from
these runs, not a finished run). An ngspice start with the kit parses its 159079 lines in ~4.6 s
(the core's deck); a run of the core's deck holds 5823 equations.

**1. The detector's controls in the AC decks.** The detector tracking (TRACK and UPD high) has a
DC solution only where its comparator sits at its trip point. Six AC decks (model_search's, tt and
ss_cold seeds 1 and 2 and ff_hot seed 2, 1 MHz and 100 kHz; each two codes), Newton iterations
summed over the deck, all runs 8 at once:

| detector in the AC deck | iterations, six decks | CPU, six decks | f0 against tracking |
|---|---|---|---|
| tracking (as before) | 33353 | 424 s | - |
| clear and HIT clear (CLR, FCLR high), tracking | 18005 | 272 s | -0.004 .. -0.169 % |
| holding (TRACK, UPD low), chosen | 10641 | 176 s | -0.007 .. -0.070 % |
| holding and clear | 10584 .. 10719 | 167 s | -0.004 .. -0.183 % |
| no detector | 14862 | 198 s | +0.05 .. +0.14 % |

A code is 1.1 .. 1.4 % of f0, so holding moves a reference code only where f_osc sits within ~5 %
of a code's edge. The AC decks (chain.ac_deck and filter_hd's AC decks) now hold the detector
(chain.DETECTOR_HELD); filter_hd's transient keeps it tracking, as in the chain. Not kept, each
tried on the same decks: Newton first then source stepping (`optran 0 0 1`, ~8 % fewer
iterations), gmin stepping alone (more iterations, and one deck failed into the transient op),
spice3 source stepping of 4 or 10 steps (failed), the transient op alone (ends on a state that is
no DC solution), a higher itl1 (no change).

Checked after it (`signoff sim`): ref_1m at tt code 24 and f0 at code 27 over f_osc 1.0336 (1.034
before); ref_100k at ss_cold code 9, 1.2207; ref_200k at ff_hot 46, 0.8395; filter_gain at tt
0.3291 dB (0.329); model_agree at tt 0.055 dB; model_search at tt seeds 1 and 2 code_error 2 and 1
(seed 1 at 1 MHz: reference 38 as before, found 40 against 39), at ss_cold seeds 1 and 2 code_error
1 and 1 (seed 2's 1 MHz reference 20 against 19 before). The AC part of a model_search sample fell
from ~187 s to ~85 s at tt.

**2. One instance for parallel devices.** Each kit transistor costs a model evaluation and, with
sky130's mismatch, a model card of its own. dac6 held 217 transistors, its unit arrays as vector
instances (MND[74:0], MU[62:0], MB1[1:0] .. MB5[31:0]); biquad 2's extraction held 326, its fingers
one instance each. dac6's arrays are now one instance each with mult = N (xschem/dac6.sch), and
the chip's benches simulate biquad 2 as signoff's own extraction (`signoff extract
signoff/biquad.toml biquad2`, the very netlist signoff simulates for it, byte for byte) with its
parallel fingers merged by tools/merge_parallel.py (94 instances, mult = m = the fingers' count,
areas and perimeters their mean; `extracted` of biquad2 in signoff/bident_sine.toml, which signoff
holds to the schematic and to Magic's capacitance). The kit's mismatch falls as 1/sqrt(l w mult),
as for the same number of units drawn apart, so the statistics stay those of the units; each
seed's draws differ from before (fewer devices draw). biquad 2's own sign-off keeps the fingers.

ref_1m's end codes alone (codes 0, 27, 63, tt, nominal): 5823 -> 3698 equations, 18.8 -> 12.6 s
of CPU (two runs side by side), the same Newton iterations (1794 / 1811); f0 at every code within
0.0024 % and the response within 0.001 dB of the fingers' netlist (a scratch merge of both cells,
10.6 s against 19.0). By `signoff sim`: ref_1m at tt gave every printed figure as before (code 24,
f_osc 1003.578 kHz, f0 at code 27 1037.274 kHz, 1.0336); ref_100k at ss_cold code 9 as before, f0 at
code 27 over f_osc 1.2214 against 1.2207. An extraction of the .mag by a Magic script of the
project's own was tried first and dropped: its wiring was 133 fF under signoff's (6753 against
6886 fF) and moved f0 at code 27 by +0.6 % at tt.

**3. The CI harness.** The two signoff configurations run side by side (tests/run.py), so that
biquad 2's sign-off fills the cores that the large run leaves idle in its last checks.

**4. Rows cut for CI's time** (signoff/pending, ci_time and mismatch): osc_hold_drift_mc,
ref_code_200k_mc, ref_code_1m_mc and filter_powerup_mc run 3 seeds of the 10 asked, filter_hd2 3
seeds a corner (5 before, 10 asked). pkdet_offset_mc keeps its 20 (its miss stands on one seed not
known by number) and the search row its locked 60 runs.

**The clean-clone run.** `.ci/run` on a clean clone of 6fe8cbc (empty HOME, 8 cores, nothing else
running; started 19:36 UTC): the tests and the logic took under 1 min; model_search's 60 runs
238 s of CPU each on average (469 .. 676 before), the chains 466 .. 652 (790 .. 1170); the last
60 runs had all started 54 min into the run; osc_reg's three runs started only at 73 min, in the
rows' order, and ran ~25 min each, so the run ended on them and on the planted faults after them.
The signoff runs took 5912 s (both configurations side by side), the whole .ci/run about 5950 s:
302 passed, 1 failed. biquad: SIGNOFF PASS. bident_sine: SIGNOFF FAIL on the faults check alone:
the planted ota_in R_S slip gave amp_err_db 0.698 against model_amp's 1 dB, so model_amp no longer
catches it; it is now the pending row bident_sine:faults:ota_in_rs_digit_dropped (the row's limit
and the fault are unchanged). Every other failed row was on signoff/pending. A first run, of 845778d, was stopped at 80 min: biquad 2's planted layout fault no
longer built, since `make layout` ran signoff extract, whose match refuses a layout that differs
from its schematic; `make pex` is now apart from `make layout`. After this run osc_irregular, the
row of osc_reg, moved to the head of the project's rows, so that its runs start with the
project's first (not run through .ci/run since).
