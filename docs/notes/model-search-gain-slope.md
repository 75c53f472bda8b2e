# model_search: the search ends 1 .. 3 codes above the reference (row search, open)

**Symptom.** model_search (benches/model_search.py: the model's parameters from block runs of
the corner and sample, rtl/cal_ctrl.sv searching on it in Icarus), schematic, signoff sim of
the tree of 2026-12-23: found code minus reference code. The nominal corners were run with
the detector's own runs (benches/lib/pkdet_params.py: delta 4.8 .. 5.1 %, droop under
0.00002 mV/us) and, before those existed, with the detector at its design ratios (delta 5 %,
eps 1 %, offset 0.08 delta, no droop): the same codes at every corner and tone. The two tt
seeds are from the second kind of run.

| | tt | ss_cold | ff_hot | tt seed 1 | tt seed 3 |
|---|---|---|---|---|---|
| 1 MHz tone (I_TUN 1.85 uA) | +2 (27 -> 29) | +2 (32 -> 34) | +3 (51 -> 54) | +2 (30 -> 32) | +2 |
| 100 kHz tone (0.17 uA) | +1 (8 -> 9) | +1 (12 -> 13) | +2 (36 -> 38) | +1 | +1 |

The row allows 1. Every error is upward.

**Cause: the filter's gain rises with the code.** The AC runs of the same benches give the
chain's peak gain at codes 0 and 63: 0.346 -> 0.396 at 1 MHz, tt (+1.17 dB; ss_cold +1.0 dB,
ff_hot +1.4 dB), 0.283 -> 0.294 at 100 kHz (+0.34 dB). Probing the three biquads' outputs in
the AC deck (tt, 1 MHz) shows each biquad's gain at f0 rising from code 0 to 63: biquad 1
-7.21 -> -6.83 dB, biquad 2 -0.84 -> -0.42 dB, biquad 3 -1.17 -> -0.79 dB. Biquads 2 and 3
should be at 0 dB (Gm1 = Gm2); the loss (ota_in.sch's note: about 1 dB a biquad to output
conductance) is a conductance beside Gm2 that does not grow with I_C as Gm does (biquad 2:
G_loss / Gm2 = 1 / 0.908 - 1 = 0.10 at code 0 and 0.049 at code 63, where Gm2 is 1.84 times
larger by f0: G_loss changes by x0.89 while Gm2 grows x1.84), so each
biquad's gain Gm1 / (Gm2 + G_loss) rises with the code, and the same loss lowers the chain's
Q (measured 1.30 at 1 MHz, 1.21 at 100 kHz, design sqrt 2).
An amplitude search finds the amplitude's maximum, not the AC centre. With the gain slope s
(0.22 % a code at 1 MHz, tt) and the detuning loss ln|H| ~ -6 Q^2 (e dc)^2 (e = 1 % of f0 a
code), the maximum sits s / (12 Q^2 e^2) ~ 1.1 codes above the centre; the band's asymmetry
(f0 is linear in the code, the response symmetric in log f: +0.2 code) and the rounding of the
mean (half up: +0.1 on average) add to it.

**Shown on the model** (the stored parameter files of the runs above replayed in Icarus, the
same cal_ctrl): with each point's gain made flat in the code (its anchors' mean), the search
ends +1 at every corner, seed and tone above, all within the row.

**Attempts in the logic** (replays of the same parameter files; not kept):
1. The mean of the four edges rounded half down (esum + 1 for + 2): 1 MHz +1 / +2 / +3, 100 kHz
   0 / 0 / +1 (tt / ss_cold / ff_hot): ss_cold and ff_hot still miss.
2. CODE = mean - 1: 1 MHz +1 / +1 / +2: ff_hot misses.
3. CODE = mean - 2: 0 / 0 / +1 at 1 MHz, -1 / -1 / 0 at 100 kHz, tt seeds 0 and -1: met on
   these eight searches, with no margin at either end. Not kept: it moves the logic by the
   filter's error, so the logic's own bench (the model on the design law, flat gain) would
   then end 2 codes low, and the offset needed differs with the tone (about 1 at 100 kHz, 2 to
   3 at 1 MHz) and the corner.

**Fix (not made here).** In the filter: make each biquad's loss scale with Gm (or remove it),
so that the gain at f0 stays flat in the code; that also brings Q back towards sqrt 2. Where
the loss sits is not yet found: the OTA's output branches (the cascoded PMOS side, the 2/2
sink) carry currents that scale with I_C, so the CMFB cell at each node and the CAPSEL banks'
switches are the next places to probe. A change in ota, cmfb or the banks also redraws biquad
2's layout. Until then
the row search stays on signoff/pending with these figures; the model carries the gain slope
(model/filter_model.sv, gain anchors) so that it shows.
