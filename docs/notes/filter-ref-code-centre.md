# filter: the reference code off the design centre, and its spread (D10)

**Symptom.** chain_1m's reference code was 34 / 40 / 58 (tt / ss_cold / ff_hot) in the clean-clone
CI run at a132914, chain_200k's 19 / 27 / 46: at 1 MHz, tt, seven codes above the plan's centre
(27, architecture "Principle"), and at ff_hot outside the window 6 .. 57 that keeps the search's
band (about +-6 codes) inside 0 .. 63. f0 at code 27 over f_osc read 0.935 / 0.883 / 0.766.

**What was measured** (schematic; `signoff sim` of the tree of 2026-12-23, one nominal sample):
- vi_conv alone (a DC deck: I_TUN 0.1 .. 5 uA, the source current against the ideal
  I_TUN (V_H - V_L)/(R1 I_B)): 1.127 / 1.100 / 1.139 of it at the chain's I_TUN (tt / ss_cold /
  ff_hot), so the divider tracks within 2 %. R1 (a res_high_po 1/307 alone) reads 100.1 / 109.5 /
  90.3 kohm, a 31 x 31 um MIM 1.941 / 2.177 / 1.717 pF.
- The oscillator at 1 MHz runs 0.543 / 0.450 / 0.737 MHz per uA of I_TUN: it follows its R1 C_o
  (+26 % at ff_hot from the passives, and a few % of comparator delay and divider error).
- The filter at code 27 centres at 0.508 / 0.398 / 0.565 MHz per uA: it does not follow R_S C
  (ff_hot +11 % where its passives alone give +26 %). In the OTA, Gm = 2 (I_C/I_B) / (R_S + 2/gm);
  2/gm of the input pair (~14 kohm beside R_S ~72 kohm, near weak inversion, so 2/gm grows with
  the temperature) does not scale with R_S, and the translinear loop's error moves with the
  corner. The ratio (5) therefore spans ~25 % over the three corners, and the reference code
  ~22 codes at 1 MHz, plus ~15 codes between 200 kHz and 1 MHz (the divider and the OTA's
  translinear loop both read differently at 0.4 uA and 2 uA).

**Tried.**
1. C_o 31 x 31 -> 32.2 x 32.2 um (the oscillator 7.6 % slower per uA): reference code 27 at 1 MHz,
   tt, but three of six chain runs then gave no value (chain_1m ff_hot, chain_200k tt and
   ff_hot: irregular periods in the oscillator's own trim transient, the latch reverting when a
   comparator releases: the simulator's effect of osc-latch-timestep.md, met again with a
   changed oscillator). Not kept: every change to the oscillator re-draws those odds.
2. With (1), an RC of ~3 ns (40 kohm, 80 fF) from each comparator into the latch: osc_reg at
   ff_hot 4 irregular periods (22 before), chain_1m and chain_200k at ff_hot still without a value
   (the latch's held state rings step to step after a turn, and reverts when the reset input
   releases). Not kept.
3. With (1) and (2), 0.47 pF on each of the latch's state nodes, so that it regenerates in ns:
   the oscillator ran 26 % fast, VCP and VCN jumping ~60 mV toward each other at every turn (both
   steering pairs on while Q and QB pass mid-rail: charge shared through the switches). Not kept:
   the latch must stay fast. ngspice's damped trapezoidal rule (xmu 0.4) stopped the oscillator at
   33 us (the latch held on its middle root); not kept.
4. **Kept:** dac6's diode array 81 -> 75 units, so a = 90/75 = 1.20 (was 1.11), the cascode
   bias scaled with it (MNCB1 37/1, MNCAS 26/1). The oscillator is unchanged (its trims are the
   same runs to the bit: f_osc 1001.083 kHz at tt as in CI at a132914), the code's step is still
   1.11 % of I_C at code 27, and at the reference code the filter carries the current it carried
   before (a k = 1.20 at code 27 now, 97/81 = 1.198 at code 34 before). filter_ac and
   load_sweep take a = 1.20 in eq. (5)'s prediction; biquad_cmfb's stand-in I_C is (63 + 27)/75
   I_TUN.

**Result** (schematic, biquad 2 extracted; `signoff sim ... --samples 0` of the tree of
2026-12-23 10:00 UTC): ref_1m 27 / 33 / 49 (f0 at code 27 over f_osc 1.001 / 0.947 / 0.821);
ref_200k 13 / 20 / 38 (1.163 / 1.074 / 0.904). chain_1m THD -52.09 / -48.86 / -51.82 dBc,
amplitude 114.2 / 103.8 / 103.9 mV, idd 280.9 / 270.4 / 304.3 uA; chain_200k THD -52.63 /
-49.71 / -51.54 dBc. Every row of the chains met at the three corners.

**Still open (signoff/pending ref_code_range).** Over 10 fixed seeds at tt (`signoff sim -j 2 ...
ref_1m --corner tt --samples 10`): reference code 23 .. 41 (sigma 4.95 codes; f0 at code 27 over
f_osc 0.879 .. 1.038, sigma 4.4 %; I_TUN for 1 MHz 1.60 .. 2.04 uA, sigma 7.3 %). ref_200k at tt:
9 .. 28 over 9 seeds, one seed with no value (irregular periods in its 0.4 uA trim). At ff_hot
(`-j 3 ... ref_1m --corner ff_hot --samples 10`): 40 .. 63, two seeds over 57 (sigma 8.8 codes; f0
at code 27 over f_osc 0.713 .. 0.885, under the plan's x0.80 on several seeds). ref_200k at ss_cold:
15 .. 36 (sigma 6.7 codes). The corners
and the seeds together need ~66 codes; the window is 51. The centre is placed where both ends
have the same room; closing it needs the spread cut: the oscillator's f per uA under mismatch
(7.3 %) and the corner term of the OTA's 2/gm.
