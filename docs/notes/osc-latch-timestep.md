# osc: runt TONE bursts that follow the simulator's step, not the circuit (D1, cause 2)

**Symptom.** osc_reg (row osc_irregular) read 87 irregular periods at ff_hot and osc_span printed no
f_low at tt: bursts of 10 .. 40 ns TONE periods with the SR latch's Q and QB near mid-rail, both
steering pairs half on and VCP, VCN moving toward each other. They moved or vanished when only the
maximum step or the record length changed (osc-shared-ladder.md, cause 2).

**What the saved nodes show** (local copies of the osc_reg run deck, 0.4 uA, saving cph, cpl, cnh,
cnl, s_n, rg_n, r, Q, QB; uncommitted tree at 2026-12-23, schematic):
- ff_hot, 0 .. 75 us, 5 ns: at 67.998 -> 68.003 us one accepted step takes Q from 0.00 to 0.92 V
  and QB from 1.98 to 0.91 V, while s_n = 1.98 V and rg_n = 1.98 V (neither input of the latch is
  active) and cpl, the comparator that would set it next, is at 0.23 V, still under the nor2's
  threshold. From there Q and TONE alternate from step to step (1.9 / 1.6 V) for 90 ns.
- tt, 0 .. 140 us, 20 ns: the same at 66.036 us (cpl 0.055 V, s_n 1.80 V; Q 0.81, QB 0.79 V after
  the step); the latch falls back to its old state, the turn at VL is missed, a period is lost.
- ff_hot, 5 ns, chgtol 1e-18: the same at 14.470 us and 24.29 us (cpl 0.18 V, Q 0.86 V, QB 0.99 V).
A latch whose two inputs are inactive cannot leave a held state in a real circuit: the state after
that step is the latch's metastable DC root. Each time it happens, one comparator is in the fast part
of its exponential rise (its output doubling every few ns as the pfet of its second stage overtakes
the 2.5 uA sink; at 0.4 uA that e-fold time is about P/600, P the tone period), and the step spans
several e-folds. The likely path (not traced iteration by iteration): Newton's first iterates overshoot that output, carry the gates and the latch along
(at a step of ns the kit gates' nodes, ps-fast, are solved as DC), and the iteration then converges
on the latch's middle root, which is a valid solution of the step's equations. The implicit
integration at h >> the latch's time constant cannot leave it (trapezoidal rule: an unstable mode
with h lambda >> 2 alternates sign at a gain near -1, the step-to-step ringing seen; Gear and damped
trapezoidal make the root look stable, which is why they left the latch stuck, osc-shared-ladder.md).
The charges at stake (5 fF x 1 V) were below ngspice's default chgtol of 1e-14 C, so the truncation
check did not look at them; with chgtol at 1e-16 or 1e-18 C such steps were still accepted in some
runs, so the check is not what keeps a run clean.

**Not a circuit state.** No comparator output at mid level into the gates, no overlap of set and
reset (s_n and rg_n never low together), no supply bounce (the bench's VDD is a source; VH and VL
move < 1 mV over the step).

**What was tried** (same local decks; count of bad periods in the window):

| corner, I_TUN, record | step | option | bad |
|---|---|---|---|
| ff_hot, 0.4 uA, 75 us | 5 ns | none | 1 burst (68.14 us) |
| ff_hot, 0.4 uA, 75 us | 5 ns | reltol 1e-4, chgtol 1e-16 | 0 (89 s CPU against 55) |
| ff_hot, 0.4 uA, 75 us | 5 ns | trtol 1 | 1 burst |
| ff_hot, 0.4 uA, 75 us | 5 ns | chgtol 1e-16 | 0 |
| ff_hot, 0.4 uA, 75 us | 20 ns | chgtol 1e-16 | 0 |
| ff_hot, 0.4 uA, 75 us | 5 ns | chgtol 1e-18 | 2 |
| tt, 0.4 uA, 140 us | 20 ns (P/220) | chgtol 1e-16 | 2 (66.07 us) |
| tt, 0.4 uA, 140 us | 10 ns (P/440) | chgtol 1e-16 | 0 |
| tt, 0.4 uA, 140 us | 10 ns | chgtol 1e-16, KLU | 1 (37.56 us) |
| tt, 0.4 uA, 140 us | 5 ns (P/880) | chgtol 1e-16 | 0 |
| tt, 0.4 uA, 140 us | 20 ns | chgtol 1e-18 | 0 |

| ff_hot, 0.4 uA, 75 us | 5 ns | gear, chgtol 1e-16 | 0 |
| tt, 0.4 uA, 140 us | 20 ns | gear, chgtol 1e-16 | 2 |
| ff_hot, 0.4 uA, 75 us | 5 ns | itl4 = 4 | 1 burst (the same step: Newton converges in <= 4 iterations) |
| ff_hot, 0.4 uA, 75 us | 5 ns | kit buf_2 after each comparator | 1 burst |
| ff_hot, 0.4 uA, 75 us | 5 ns | comparators without hysteresis (MHY out) | 1 burst |
| ff_hot, 0.4 uA, 75 us | 5 ns | hysteresis current x4 (MHS 0.42/2) | 2 (39.5 us, burst at 56.9 us) |

No option and none of the circuit changes tried makes the result independent of the step: they only
move the odds. The whole osc_reg bench (signoff sim, chgtol 1e-16):

| steps (2 uA / 0.4 uA) | tt | ss_cold | ff_hot | CPU at tt |
|---|---|---|---|---|
| 4 / 20 ns (P/250) | 79 | not run | not run | 185 s |
| 2 / 10 ns (P/500 of the expected period) | 0 | 0 | 102 | 299 s |
| 1 / 5 ns (this deck) | 0 | 0 | 3 (runts at 167.3 and 219.8 us, 0.4 uA) | 487 s (ss_cold 442, ff_hot 495) |

**What the benches do now** (a mitigation, not a fix). `spice/osc.spice` sets `.option chgtol=1e-16` (every deck that includes
it: osc_span, osc_start, osc_reg, chain.py, whole.sp), and osc_hold, which instances the blocks
one by one, sets it itself. osc_reg's maximum step is 1 ns at 2 uA and 5 ns at 0.4 uA (was 4 and 5 ns)
and its records 64 periods long (were 50, short of 40 periods after start-up at ss_cold), osc_hold's
step 2 ns (was 4 ns). osc_span's steps (5 ns at 0.1 uA, P/3000; 1 ns at 5 uA, P/400)
and osc_start's (2 ns at 2 uA) are unchanged.

**Benches of the whole chain.** chain.py's transient runs at P/250 and whole.sp at 5 ns (P/190 at
1 MHz); both now get chgtol = 1e-16 C from spice/osc.spice. Both are in the range where bursts were
seen, and a finer step only lowers the odds (1 / 5 ns above: 3 runts in ~170 periods at ff_hot),
at a cost in CPU that whole's 45 min time-out would not hold (2 ns: ~2.5 x). Their records are
guarded by the measures (spectrum.py refuses a record with an irregular period), not made clean.
Not changed here (not this block's files).

**Open.** A circuit whose simulation does not depend on the step was not found in the time: the
latch cannot be made free of a metastable root, and its nodes (ps) will always be solved as DC at a
step of ns. The candidates not tried: a comparator second stage whose output does not pass through
a point of near-infinite gain (the 2.5 uA current sink against the pfet), so that a step never
spans several e-folds of its rise (a larger hysteresis current, tried above, did not help).
