# osc: vi_conv's second amplifier railed at ss_cold (D3)

**Symptom.** Design review D3: at ss_cold vi_conv's node B sat at 0.675 V against VL 0.648 V, I_chg
~9 % low, while vi_pm read 79 deg from a loop gain taken on a railed amplifier. With the oscillator's
own threshold string (osc-shared-ladder.md) VL at ss_cold is 0.611 V, and vi_loop there printed no
phase margin at all (loop 2 had no unity-gain crossing). Operating point of vi_loop's deck at ss_cold
(uncommitted tree at 2026-12-23, schematic): B 0.661 V against VL 0.611 V, g2 = 32 mV, MA2LO's
VDS 32 mV against VDSAT 70 mV; the ramp current 72 nA at 0.1 uA against 83 nA once B reaches VL
(-14 %).

**Cause.** Node B sank R1's current through a pfet follower (MPFB 16/0.5 lvt, bulk at its source), so
B >= VSG + g2 with g2 >= 0. At ss, -40 C the follower's VSG at 3.6 uA is 0.63 V: above VL, whatever
the amplifier does. A wider follower gains ~40 mV a factor of 4 in W at -40 C, not the 170 mV needed.

**Fix.** `xschem/vi_conv.sch`: amplifier 2 is a two-stage amplifier. MNFB (nfet_01v8_lvt 2/2) sinks
R1's current from B as a common-source stage, its gate at g2 (VGS 0.57 .. 0.67 V, ff_hot .. ss_cold,
so g2 sits mid-rail); the pair's inputs are swapped (BFB on the diode side, VL on the output side) to
keep the loop negative; CC2 (22 x 22 um MIM) now runs from g2 to B as the Miller capacitor. Through
CC2, B stays low-impedance above loop 2's crossover, so loop 1 still sees R1 as a resistive load.
Tried on the way (vi_loop's decks, same three corners): MNFB alone with CC2 to ground: loop 1 at
-28 deg (B high-impedance above loop 2's crossover); MNFB with a 50 kohm source resistor and 0.5 or
1 pF from B to ground: loop 1 27 .. 61 deg, loop 2 46 .. 66 deg. The Miller version is the one kept.

**Bench.** `benches/vi_loop.sp` prints vi_a1_rail_mv and vi_a2_rail_mv (the smallest VDS - VDSAT of
the devices on each amplifier's output node and of the output device it drives, at 0.1 and 5 uA) and
exits with no phase margin when either is negative (rows vi_a1_rail, vi_a2_rail: >= 0). A copy of
the ss_cold run deck with MNFB made 0.42/20 (so that g2 must rise past the pair) printed
vi_a2_rail_mv = -151.6 and "phase margin not measured", exit 1.

**Runs** (schematic, `signoff sim signoff/bident_sine.toml vi_loop --corner C`, uncommitted tree at
2026-12-23): tt / ss_cold / ff_hot: vi_pm 81.7 / 76.9 / 83.9 deg; vi_a1_rail_mv 369.7 / 211.9 / 402.6;
vi_a2_rail_mv 509.6 / 494.9 / 427.6. B - VL: +3 mV at every corner (op, vi_loop's deck).
