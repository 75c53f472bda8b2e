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
