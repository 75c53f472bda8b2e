# pkdet: delta as a capacitor ratio, the compare through the update's own path (D4)

**Symptom** (the schematic before, `docs/notes/pkdet-trip-not-a-ratio.md`). pkdet_offset read
0.137 / 0.054 / 3.41 at tt / ss_cold / ff_hot (limit 0.5); over 8 fixed seeds at tt the offset
spread -4.57 .. +3.33 mV and delta 1.13 .. 4.71 %; delta was 3.03 / 3.91 / 1.28 % against ~5 %.

**Cause.** Two faults of one kind: the scaled side of the compare was not the held value.
1. The max-input OTA had two devices on HOLD against one conducting device on the crest side,
   so every decision sat nUT ln 2 ~ 25 mV under the crest. pkdet_step's own figures showed it:
   gap_zero_1m_mv = 25.2 at tt (crest less HOLD for a 0 % step). Update and compare shared that
   offset, but delta was applied to HOLD - VCM = A/2 - 25 mV, not to A/2: a ratio plus a shift.
2. delta was a current of a weak-inversion pair (D) times the OTA's 1/gm: tanh-shaped in
   HOLD - VCM and set by the pair's own offset, which mismatch moves by several mV.

**Fix** (`xschem/pkdet.sch`). The compare and the update run through one path, and delta is a
ratio of MIM capacitors:
- Two comparators, INP against HOLD and INN against HOLD, one device on each side, add their
  second-stage currents on one node (fire): a hard maximum with the decision at a comparator's
  balance, the same in update and compare (the soft maximum of one pair, term 3 of the note
  before, is gone with it).
- Update (UPD = 1): fire turns on a current-limited charger into HOLD until fire stops, so HOLD
  lands where the compare trips, with every offset of the comparators and the decision.
- Compare (UPD = 0): HOLD floats with a fixed charge. CB1 and CB2 hang on HOLD; a plate driven
  by HB (a follower of HOLD) is bootstrapped and hides its capacitor, a plate on VZ (a follower
  of VCM) loads HOLD. Update: CB1 on VZ, CB2 on HB. TRACK = 1: both on HB, so HOLD - VZ rises by
  CB1 / CH (eps). TRACK = 0: both on VZ, so it falls by CB2 / C_all (delta). The trip is
  (1 - delta) (crest + a) - b with a ~ b the decision offset, so only delta x (offset) and the
  update's last-pulse overshoot (a - b) remain. The two followers' systematic offsets cancel
  in the trip (delta (Vz - Vb)).
- A two-speed charger: a fast one (~125 nA) while the crest is well over HOLD (a second
  decision node with a 1.5 x sink), and a slow one (~60 nA) for the end, so an update from
  clear settles within 8 periods at 1 MHz and the last pulse overshoots by ~0.1 mV.
- HOLD has no biased junction: its two switches (MSH in the charger, MCL to clear) sit in n-wells
  on HB. CLR dumps HOLD into VZ, not the shared VCM ladder; the chargers bias from a local diode,
  not the shared VBP line (their switched sources kicked VBP through MCS's gate before). VBP is
  no longer used inside the cell.

**Attempts** (schematic; benches run with ngspice on the kit's models; "old droop deck" is the
former pkdet_droop.sp; "exp" decks are work decks in build/, the same cells and sources):

| # | what changed | bench, corner | figures |
|---|---|---|---|
| 0 | schematic before | pkdet_droop (old deck), tt | delta 3.03 %, offset -0.42 mV, ratio 0.137, 125 s CPU |
| 1 | pairs D and E replaced by CB1/CB2 on HOLD with HB/VZ followers; the OTA kept (two devices on HOLD) | exp, tt, 100 mV | HOLD settled 25 mV under the crest; eps 2.0 %, delta 3.5 % of HOLD - VZ |
| 2 | one device on HOLD (M2) | old droop deck, tt | delta 8.57 %, offset -0.62 mV, ratio 0.073, droop 0.0012 V/s; the soft maximum put HOLD 8.8 mV over the crest at 80 mV and 3.5 mV at 130 mV, so delta moved with amplitude |
| 3 | two comparators with a shared fire node (hard maximum), 65 nA charger | exp, tt, 8 and 16 periods of update | 16 periods: a - b = 0.07 / 0.16 mV, trip ratio 0.9515 / 0.9525 (80 / 130 mV); 8 periods: 130 mV 3.7 mV short of the crest, trip ratio 0.887 |
| 4 | charger 130 nA (MCS 0.42/4) | exp, tt / ss_cold / ff_hot, 8 periods | settled; a - b 0.3 / -0.08 / 0.13..0.38 mV; fitted offset over delta ~0.12 / 0.05 / 0.21 |
| 5 | two-speed charger, fast node sink 4 x MSK | exp, tt, 80 mV | the fast charge stopped 7 mV under the crest, the slow one crept: not settled in 8 periods; 2 x at 80 mV also 7 mV short |
| 6 | fast node sink 1.5 x MSK | exp, tt, 80 mV | settled in 3 periods, HOLD 0.9 mV over the crest (the decision offset b ~0.7 mV) |
| 7 | new pkdet_droop deck with CLR 2 us | pkdet_droop, tt | delta 7.0 %, offset 1.46 mV: VZ slews from 0 V at the bench's start, HOLD began the update at 0.52 V; CLR made 5.5 us in the bench |
| 8 | bp switches 0.42/0.15 regular VT | pkdet_droop, ss_cold | droop 51 V/s: bp2 still settling at the start of the hold window (slow transmission gates at -40 C); switches made lvt, 1 um wide |
| 9 | CB1 5.5 um | pkdet_step, ff_hot | 1 wrong decision: the +2.4 % step at 100 kHz missed (eps 1.46 % by the capacitors plus the ~3 mV decision offset at ff_hot gave a TRACK = 1 trip near +2 %); CB1 made 4.2 um (eps ~0.8 %) |
| 10 | CB1 4.2 um, chargers on a local bias diode | pkdet_step (work deck), tt / ss_cold / ff_hot; pkdet_droop, tt | hit_errors 0 / 0 / 0; pkdet_droop tt: delta 5.22 %, offset 0.42 mV, 0.080 |
| 11 | the same | pkdet_droop, tt, 20 seeds | offset over delta up to 0.434 (met), but delta 4.48 .. 7.80 % and offset -1.25 .. +2.08 mV (sigma 0.91): the fast node's copies (1/0.5) against the fire node's let the fast charge run past where fire stops in some seeds (trips high at both amplitudes) and stop far short in others (130 mV not settled in 8 periods, delta high) |
| 12 | fast charger gated by the slow one (gf = fastb or g), fast copies 2/1 | pkdet_droop, tt, 20 seeds | worse: delta 4.82 .. 11.3 %, offset over delta up to 0.524 (missed): the gated 125 nA fast charge settled 130 mV in ~6 periods nominally, and not in 8 for many seeds |
| 13 | mirrors and all second-stage copies 2/1 lvt (gain and matching), fast charger 250 nA (0.42/2), still gated | conv (work deck), tt, 80 and 130 mV | settled in 2 periods at both; HOLD 0.27 / -0.03 mV from the crest |
| 14 | attempt 13 | pkdet_droop, tt, 20 seeds | 4 of 20 seeds without a figure (HIT never set at 80 mV: the 250 nA fast charge ran past the trip); worst of the others 0.541 (missed); not kept |
| 15 | mirror loads (MPDP, MPOP, MPDN, MPON) and second-stage copies (MREPP, MREPN, MREPF, MREPG) 2/1 lvt; fast charger 125 nA, not gated by fire | pkdet_droop, ss_cold, 20 seeds | nominal 0.0002 (delta 4.89 %); 2 of 20 without a figure (HIT set at the ramp's start at 130 mV, samples 7, 19); 8 more with trip_a130 at the ramp's start (119.85 mV, 0.92 A); worst 0.496; not kept |
| 16 | attempt 15 with CH, CB1 and CB2 halved in area (35.4, 2.97, 8.13 um): the same ratios, twice the slew | pkdet_droop, ss_cold, 20 seeds | nominal 0.389 (delta 6.41 %, offset 2.50 mV); sample 14: HIT never set at 80 mV (the last 185 nA pulse took HOLD 8.5 mV over the crest); worst 0.673; not kept: the last step of a sine-crest update grows as (I/C)^2 |
| 17 | attempt 15, fast node gated by a pulse timer (dly: 125 nA into a 3 x 3 um MIM, reset while fire = 0; gf = fastb or UPDB or dlyb), fast charger 250 nA | pkdet_droop, ss_cold, 20 seeds | nominal without a figure: the timer (~200 ns at ss_cold) cut the fast charge 12 mV under the crest, and 60 nA alone left HOLD 2.6 mV short at 130 mV; 11 of 20 without a figure |
| 18 | attempt 17 with a 2 x 2 um timer capacitor (~110 ns) | pkdet_droop, ss_cold, 20 seeds | nominal 0.114 (delta 5.47 %); 3 of 20 without a figure; worst 0.626 |
| 19 | attempt 18 with the fast node removed (fast charge gated by UPD and the timer only: it ends with fire, whatever the copies' mismatch) | pkdet_droop, ss_cold, 20 seeds | nominal 0.041 (delta 5.05 %, offset 0.21 mV); 5 of 20 without a figure; worst 0.591 |
| 20 | attempt 19 with a 500 nA fast charger (MCF 0.42/1) | pkdet_droop, ss_cold, 20 seeds | nominal 0.000 (delta 4.93 %); 20 of 20 read, but worst 0.540 (sample 10, missed) and 2 over 0.5, delta 4.68 .. 12.3 %, trips at the ramp's start in several seeds (old trip read); not kept |

Attempts 15 to 20 ran with the trip read of the bench before the fix below (from half a period
after FCLR), so their "worst" figures may hide seeds whose trips were pinned at the ramp's start;
none of them holds even so. Each was run at ss_cold first, the corner with the most seeds
without a figure; none got far enough to be run at tt and ff_hot, and none was kept.

**The ss_cold seeds with HIT set at the start of the ramp** (samples 5 and others of the 20 at
ss_cold, schematic of attempt 10). A real chip's fault, not the bench's start-up. Sample 5 at
130 mV (work deck, the bench's sources, HOLD, fire, fast, VZ and the inputs saved): its INP
comparator fires with the crest up to ~9 mV under HOLD and its INN comparator not until the
crest is ~11 mV over it (pair and mirror mismatch, a few mV sigma for W/L 4/0.5 lvt pairs), so
only one crest a period charges HOLD, and HOLD must climb A/2 plus that ~9 mV. At ss_cold each
late pulse added 3.6 mV, and HOLD was still rising 3.6 mV a period when UPD fell: the update had
not settled in its 8 periods, HOLD ended low, and the 130 mV trip fell under 0.92 A. The bench's
start-up adds a little: VZ (the VCM follower) is still settling when the 5.5 us CLR ends, and
HOLD started the update 9 mV under VZ; with CLR held to 8.5 us (VZ settled, HOLD = VZ) the same
seed still set HIT at the ramp's start at 130 mV (trip_a80 74.0 mV against 76.2 nominal). The
cause is the update's speed against the comparator offset at ss_cold; none of attempts 15 to 20
removed it at every seed.

**A measurement fault found on the way** (`benches/pkdet_droop.sp`, fixed). The trip was read
from 1 us after the ramp start, half a period after FCLR fell, and HIT low there was taken to
mean that the crest before was under the trip. In a seed whose one comparator can not trip on
its own crest (above), that crest was the other side's: the dominant side's first crest then set
HIT at once, and the bench printed a trip at the ramp's start (0.92 A: 73.76 / 119.85 mV, seen in
up to half the seeds of attempts 15 to 20) as if it were a reading. Such pairs of pinned trips
even gave small offset_over_delta figures (0.0015 with a "delta" of 7.8 %). The trip is now read
from a whole period after FCLR falls, so both sides' crests were compared under the trip first;
a HIT in that period stops the run ("HIT already set at the start of the ramp"). Test:
test_hit_in_the_first_period_fails (HIT 1.25 us into the ramp: failed before the fix, stops the
run now) and test_trip_just_after_the_first_period_is_read.

**Results** (uncommitted tree at 2026-12-23, schematic, `signoff sim signoff/bident_sine.toml
BENCH --corner C --out build/h_pkdet/...`, one nominal sample unless said):

| bench, corner | figures | CPU s |
|---|---|---|
| pkdet_droop, tt | delta 5.22 %, offset 0.42 mV, offset over delta 0.080, droop 0.0050 V/s | ~41 |
| pkdet_droop, ss_cold | delta 5.32 %, offset 0.42 mV, 0.079, droop 0.0048 V/s | ~42 |
| pkdet_droop, ff_hot | delta 5.38 %, offset 0.62 mV, 0.116, droop 0.031 V/s | ~38 |
| pkdet_droop, tt, 20 seeds (`--samples 20`) | offset over delta 0 .. 0.434 (sigma 0.119; worst, sample 9: 0.434, offset +2.08 mV at delta 4.80 %); offset -1.25 .. +2.08 mV (sigma 0.91); delta 4.48 .. 7.80 % (sigma 0.89); droop up to 0.027 V/s | 41 a run |
| pkdet_droop with the whole-period trip read (`--out build/h_pkdet2/...`), tt, 20 seeds | nominal 0.080 (delta 5.22 %, offset 0.42 mV); 1 of 20 without a figure (sample 15: HIT in the first period at 80 mV; the trip read before was the pinned pair 73.76 / 119.87 mV, "delta" 7.80 %, figure 0.0001); worst of the other 19: 0.434 (sample 9) | 44 a run (15 min 17 s for 21) |
| the same, ss_cold, 20 seeds | nominal 0.079 (delta 5.32 %); 12 of 20 without a figure (HIT in the first period: 9 at 130 mV, 3 at 80 mV; updates not settled); worst of the 8 read: 0.602 (sample 9) | |
| the same, ff_hot, 20 seeds | nominal 0.116 (delta 5.38 %, offset 0.62 mV), droop 0.031 V/s; 1 of 20 without a figure (sample 15, the 0.534 of the read before: HIT in the first period at 80 mV); worst of the other 19: 0.408 (sample 8, offset +2.08 mV at delta 5.10 %) | |
| pkdet_step, tt / ss_cold / ff_hot | hit_errors 0 / 0 / 0; TRACK = 1, 0 % step at 1 MHz: crest 1.19 / 0.83 / 3.44 mV under HOLD; +2.4 %: 0.01 / 0.37 over, 2.24 under (hit); TRACK = 0, -2.4 %: 0.51 / 0.88 over, 1.65 under (hit); -10 %: 3.28 / 2.91 / 5.44 under | 69 / 66 / 68 |

Supply current (work deck, tt, 1 MHz, 100 mV, the schematic above): 14.4 uA idle after an update
with TRACK = 1 (the state after DONE), 15.2 uA while updating, 15.6 uA in a scan at the held
amplitude (the second stages conduct at each crest); the old cell drew ~12.5 uA idle.

The schematic in the tree is the one of attempt 10 (attempts 12 to 20 were not kept).

**What is left.** pkdet_offset over 20 seeds is not met at ss_cold, and not with margin at tt and
ff_hot. The seed spread is the update's end, and attempts 15 to 20 show its two halves pull
against each other: the last charge pulses must be small (the landing error of a crest-charged
hold is about the last step, and a step that grows with I/C put HOLD over the trip in attempt 16),
yet HOLD must climb A/2 plus the comparator's own offset, up to ~10 mV a side at ss_cold, in 8
periods, with one crest a period in the seeds whose two comparators differ most. The landing
error is read through the two-amplitude fit with gains of 2.6 (80 mV) and 1.6 (130 mV):
offset = (1 - delta)(2.6 e80 - 1.6 e130) + ..., so 1 mV of unsettled HOLD at 130 mV (pin terms)
moves delta by 2 % and the offset by 1.6 mV. The pulse timer of attempts 17 to 20 removes the
fast charge's dependence on copy mismatch (it ends with fire, so it can not overrun) and is
worth keeping in a next design; what it leaves is the climb over the comparator offset. The
next steps, in order: input pairs with a smaller offset (W/L 8/1: four times the gate area, half
the offset sigma, but ~56 fF on each pin against ~14 fF, which is part of biquad 3's C1 and must
then enter the filter's sizing); then the pulse timer of attempt 20 in place of the fast node. The bench asks for one update window of 8 periods from clear, harsher than pass 2's
re-take (nine windows near the top); it stays so. The decision offset b is ~3 mV at ff_hot
against ~0.7 mV at tt (the comparators' gain falls when hot); it is common to update and compare
and leaves delta x 2b in the trip, but it adds to eps for TRACK = 1 (the +2.4 % step at ff_hot
hits with the crest 2.24 mV under HOLD). The cell draws 14.4 uA idle, over 15 uA while its
second stages conduct.
