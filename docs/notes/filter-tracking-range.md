# filter: f0 over f_osc drifts by ~23 % from 1 MHz to 100 kHz (D15, D10)

**Symptom.** With the new current plan (filter-current-plan.md) and vi_conv's cascoded copy
(filter-dac-copy-cascode.md), ref_100k and ref_1m gave f0 at code 27 over f_osc 1.314 / 1.269 /
0.961 at 100 kHz and 1.070 / 1.108 / 0.864 at 1 MHz (tt / ss_cold / ff_hot; `signoff sim ...
--schematic --samples 0`, tree of 6037507): the ratio is ~23 % higher at 100 kHz than at 1 MHz at
every corner, and the reference code at 100 kHz, tt, was 3, under the window's 6.

**Where it comes from** (scratch decks outside the repository: one ota with its cmfb cell, outputs
held at VDD/2 on sources, I_C from the DAC's 16/2 output diode, AC at 10 kHz, tt, schematic):

| term | 0.2 uA (I_DAC) | 2 uA | ratio |
|---|---|---|---|
| ota's Gm over I_DAC (uS/uA) | 2.61 | 2.02 | 1.29 |
| output tails' copy I_C / (2 I_DAC) | 0.998 | 0.973 | 1.03 |
| output pair P3's gm/Id (1/V) at I_C | 22.7 | 18.7 | 1.22 |
| diode P1's gm/Id at I_B = 5.1 uA | 18.2 | 18.2 | 1 |

The current division gives i_out = i (gm(P3) / gm(P1)), which is (I_C / I_B) i only while P1 and
P3 have one gm/Id. P1 sits at I_B, fixed; P3 follows I_C over a decade, and the kit's lvt pfet at
L = 0.5 leaves weak inversion gradually: its gm/Id falls 18 % from 0.4 to 4 uA. P3 is saturated
at both ends (VSD 0.17 .. 0.18 V against VDS(sat) 0.04 .. 0.05 V). The oscillator's f per uA runs
the same way, 12 % higher at 0.2 uA than at 2 uA, and offsets part; dac6's copy MPCP ran the
other way (+7.5 % at 0.1 uA, DIBL at its VSD).

**Attempts** (the same scratch decks; ratio of Gm over I_DAC at 0.2 uA to that at 2 uA):

| # | change | ratio | kept? |
|---|---|---|---|
| 0 | as drawn, P1..P4 100/0.5 | 1.287 | - |
| 1 | P1..P4 200/0.5 | 1.275 | no: half the D1/D2 pole for 1 % |
| 2 | P3/P4 alone 200/0.5, 400/0.5, 800/0.5 | P3's gm/Id ratio 1.20 / 1.18 / 1.15; Gm ratio 1.29 .. 1.34 | no |
| 3 | cascode bias MPX 1.5/2 and 1/2 (more VSD on P3) | P3's gm/Id unchanged (22.8 / 18.7) | no |
| 4 | dac6: MPIN and MPCP self-cascoded under 32/0.5 lvt upper halves (xschem/dac6.sch) | I_C / (a k I_TUN) at tt: 1.236 -> 1.141 at 0.1 uA, 1.036 -> 1.032 at 5 uA (ff_hot 1.412 -> 1.282 and 1.075 -> 1.068; scratch DC deck with vi_conv and dac6, I_C read by a 16/2 mirror at 0.9 V, which adds its own copy error) | yes |
| 5 | R_S centred between the ends (0.69/286 on the schematic, then 0.69/260 on the chain with biquad 2 extracted) | - | yes |

After 4, ref_100k at tt moved from code 3 (1.314) to 8 (1.234) on the schematic. With biquad 2
extracted (the schematic biquad2.spice carries none of the drawn wiring and tunes biquad 2 ~1.34
times high in `--schematic` runs, so the final centring is on the extracted cell) and R_S 0.69/260,
`signoff sim ... --samples 0` on the tree of 42a9d44 gives:

| tone | tt | ss_cold | ff_hot |
|---|---|---|---|
| 100 kHz: reference code, f0 at code 27 over f_osc | 10, 1.207 | 8, 1.221 | 46, 0.842 |
| 1 MHz | 24, 1.034 | 18, 1.095 | 52, 0.808 |

Every nominal figure is inside x0.80 .. x1.25 and 6 .. 57, with 1 .. 2 % to the edges of the
tracking window and 2 .. 5 codes to the code window's. The seeds (sigma ~7 % of f_osc per uA in
the oscillator alone, D10) spend more than that: docs/mc.md.

**Still open.** The ~20 % drift between the tones is P3's gm/Id against P1's. Making it exact
needs I_B to follow I_C, which the current division cannot take (Gm would no longer follow I_C), or
a pair that stays in weak inversion to 5 uA (W/L over ~2000 at L = 0.5, ~10 times the D1/D2
capacitance, against the gain slope of filter-gain-slope.md). Not made.
