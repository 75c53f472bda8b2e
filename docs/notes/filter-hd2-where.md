# filter: where HD2 is made under mismatch, on the filter alone (D11)

**The bench.** `filter_hd` (benches/filter_hd.py, a command bench): the core's instances from bias
to the kit buffers in the core's order (so a seed draws the same devices as in the chain), the
oscillator held in reset, dac6, the three biquads, the detector's input and the 0.5 pF a side pin
load. ota_in is driven by a clean differential sine at the triangle's fundamental, 8 (VH - VL) /
pi^2 peak (VH, VL from the seed's own bias block) about (VH + VL) / 2, behind 1 kohm and the
oscillator's C_o. At 200 kHz and 1 MHz, I_TUN at the nominal 0.5 MHz/uA (0.4 and 2 uA); the code is
the one whose AC centre (pin load in place) is nearest the tone, found from codes 0 and 63 and the
two codes about the straight-line estimate, as chain.py finds the reference code. Then 6 periods of
settling and 4 whole periods measured at a step of a 100th of a period: THD, HD2, HD3 and the
amplitude at the output, HD2 at each biquad's node 1. Row `filter_hd2`: the worse tone's HD2 at the
output, 10 fixed seeds at tt, ss_cold and ff_hot.

Checks of the record (scratch, tt, seed 1, 200 kHz and 1 MHz): 4 periods after 6 of settling give
every node's HD2 within 0.01 dB of 8 after 8, HD3 within 0.1 dB; a 500th of a period moves HD2 by at
most 0.04 dB, reltol 1e-4 by 0.01 dB. The operating point is found once a tone from scratch and
handed to the tone's later decks as `.nodeset` lines; where Newton then stops elsewhere inside
ngspice's default tolerances the AC centre moves by up to 0.26 % (tt, code 14, 1 MHz: 999.8 kHz from
scratch, 1002.4 kHz from code 0's nodeset), a quarter of a code step; HD2 from the two starts agreed
to 0.01 dB (seed 2 and seed 1, 200 kHz).

**CPU a sample** (`cpu_s`, the bench's ngspice children; the machine shared with other runs, which
inflates it): tt 130 .. 218 s (10 samples); ss_cold 191 .. 465 s (6 samples); ff_hot 139 .. 241 s (10 samples). The search from scratch took
~15 s a deck at tt, 20 .. 30 s at ss_cold (source stepping); at ss_cold, 1 MHz the nodeset start
was slower than from scratch on some decks (sample 2: two AC operating points 91 s). The first cut
took 224 s at tt, nominal, on a quieter machine (8 + 8 periods, every operating point from
scratch). The aim of ~3 min a sample is met at tt and ff_hot, not at ss_cold; the architecture's
budget for a short bench, 1 min, is not met anywhere. 30 samples in CI cost ~2 h of CPU.

**Limit.** -60 dBc, the HD2 term of the chain's THD budget (architecture, "Distortion"); the
reasoning is beside the row in signoff/bident_sine.toml. The first cut's -49 dBc (what the THD row
alone leaves to HD2 at the budget's HD3, less 6 dB) is kept here as a marker: above it the chain's
THD row itself is at risk.

**Runs** (`signoff sim signoff/bident_sine.toml filter_hd --corner C --schematic --samples 10 -j 1
--out DIR`, schematic throughout, biquad 2 from spice/biquad2.spice; tree of 1b5efce with this
bench; the tt run and ss_cold samples 1, 2 and ff_hot sample 1 ran the bench before every deck
carried the settled power-up as its operating point's last resort, the others after; where Newton
or a stepping converges the line changes nothing). HD2 in dBc, amplitude peak differential:

tt (nominal: HD2 at the output -122.7 / -106.6 dBc at 200 kHz / 1 MHz, amplitude 112.8 / 115.7 mV,
codes 0 / 14):

| seed | code 200k | amp 200k, mV | HD2 b1 / b2 / out 200k, dBc | code 1M | amp 1M, mV | HD2 b1 / b2 / out 1M, dBc | HD3 worse, dBc | THD worse, dBc | hd2_dbc | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 6 | 101.7 | -50.67 / -47.60 / -53.23 | 19 | 104.7 | -63.32 / -71.54 / -73.24 | -72.46 | -53.23 | **-53.23** | 130 |
| 2 | 2 | 96.8 | -60.72 / -45.40 / -45.43 | 15 | 100.2 | -58.86 / -52.18 / -60.94 | -71.78 | -45.43 | **-45.43** | 206 |
| 3 | 0 | 108.6 | -51.29 / -57.17 / -55.28 | 13 | 110.0 | -55.66 / -56.52 / -63.98 | -70.98 | -55.24 | **-55.28** | 183 |
| 4 | 3 | 100.1 | -55.28 / -46.44 / -50.98 | 18 | 102.6 | -56.24 / -43.89 / -53.03 | -69.95 | -50.96 | **-50.98** | 197 |
| 5 | 8 | 104.7 | -51.29 / -46.54 / -47.28 | 22 | 107.2 | -55.57 / -45.67 / -53.71 | -71.73 | -47.28 | **-47.28** | 207 |
| 6 | 0 | 98.1 | -44.25 / -42.58 / -72.54 | 9 | 103.8 | -48.90 / -46.05 / -64.88 | -71.34 | -63.99 | **-64.88** | 177 |
| 7 | 3 | 111.0 | -57.30 / -49.71 / -50.54 | 16 | 114.8 | -57.91 / -49.82 / -55.13 | -66.99 | -50.51 | **-50.54** | 218 |
| 8 | 4 | 106.2 | -65.77 / -43.69 / -54.50 | 18 | 109.0 | -58.71 / -49.55 / -60.60 | -72.11 | -54.46 | **-54.50** | 177 |
| 9 | 4 | 107.2 | -50.11 / -47.81 / -56.72 | 17 | 109.4 | -48.34 / -44.27 / -53.36 | -73.05 | -53.31 | **-53.36** | 196 |
| 10 | 0 | 103.8 | -43.55 / -36.45 / -46.05 | 11 | 106.8 | -55.59 / -49.51 / -68.18 | -71.55 | -46.05 | **-46.05** | 134 |

ss_cold:

| seed | code 200k | amp 200k, mV | HD2 b1 / b2 / out 200k, dBc | code 1M | amp 1M, mV | HD2 b1 / b2 / out 1M, dBc | HD3 worse, dBc | THD worse, dBc | hd2_dbc | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 22 | 97.7 | -52.75 / -56.60 / -69.11 | 33 | 92.2 | -63.35 / -61.91 / -67.51 | -65.34 | -63.28 | **-67.51** | 317 |
| 2 | 15 | 93.8 | -52.06 / -39.93 / -48.62 | 26 | 88.8 | -55.27 / -54.10 / -63.91 | -60.13 | -48.32 | **-48.62** | 294 |
| 3 | 13 | 103.8 | -50.33 / -54.30 / -54.73 | 24 | 96.7 | -52.85 / -52.60 / -56.08 | -67.56 | -54.59 | **-54.73** | 408 |
| 4 | 17 | 95.0 | -46.29 / -45.19 / -48.61 | 30 | 90.0 | -52.10 / -50.28 / -52.03 | -55.99 | -47.86 | **-48.61** | 193 |
| 5 | 24 | 94.0 | -50.54 / -22.87 / -31.39 | 36 | 92.2 | -53.43 / -34.80 / -44.15 | -45.13 | -31.20 | **-31.39** | 465 |
| 6 | 6 | 95.7 | -39.33 / -33.53 / -43.95 | 19 | 90.3 | -45.97 / -40.54 / -50.58 | -64.79 | -43.92 | **-43.95** | 191 |
| 7 | no figures: ended at the bench's 15 min time-out in its 1 MHz transient |
| 8 .. 10 | not run (the run was stopped for lack of time) |

ff_hot:

| seed | code 200k | amp 200k, mV | HD2 b1 / b2 / out 200k, dBc | code 1M | amp 1M, mV | HD2 b1 / b2 / out 1M, dBc | HD3 worse, dBc | THD worse, dBc | hd2_dbc | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 2 | 99.4 | -50.18 / -46.93 / -50.64 | 15 | 115.0 | -72.51 / -59.64 / -61.17 | -72.32 | -50.64 | **-50.64** | 227 |
| 2 | 0 | 94.7 | -73.93 / -61.52 / -47.94 | 11 | 110.5 | -66.35 / -60.75 / -56.29 | -73.13 | -47.93 | **-47.94** | 207 |
| 3 | 0 | 105.6 | -53.42 / -53.10 / -52.76 | 11 | 120.6 | -57.83 / -61.94 / -62.85 | -71.70 | -52.75 | **-52.76** | 202 |
| 4 | 0 | 97.8 | -68.13 / -43.68 / -53.40 | 13 | 112.8 | -60.57 / -50.47 / -56.87 | -72.19 | -53.38 | **-53.40** | 148 |
| 5 | 4 | 101.8 | -53.15 / -45.95 / -48.04 | 16 | 118.0 | -59.04 / -50.07 / -56.34 | -70.77 | -48.03 | **-48.04** | 139 |
| 6 | 0 | 93.0 | -49.78 / -44.64 / -56.58 | 7 | 113.2 | -51.54 / -50.17 / -75.92 | -72.37 | -56.56 | **-56.58** | 238 |
| 7 | 0 | 105.8 | -59.46 / -55.30 / -50.76 | 12 | 123.6 | -62.27 / -55.04 / -62.23 | -71.34 | -50.75 | **-50.76** | 233 |
| 8 | 1 | 102.7 | -58.11 / -46.40 / -59.20 | 13 | 118.8 | -66.03 / -51.92 / -66.48 | -70.38 | -59.18 | **-59.20** | 208 |
| 9 | 1 | 103.7 | -59.11 / -49.75 / -56.23 | 13 | 119.1 | -54.34 / -47.54 / -56.53 | -71.62 | -56.22 | **-56.23** | 188 |
| 10 | 0 | 99.9 | -43.29 / -35.08 / -44.95 | 9 | 116.7 | -53.56 / -47.70 / -60.09 | -70.67 | -44.94 | **-44.95** | 241 |

ss_cold sample 7 spent 10 of its 15 minutes on the 1 MHz operating points: the one from scratch
and all three from its nodeset fell through Newton and every stepping to the settled power-up
(OPTRAN, a 1 ms transient), which is slow; samples 8 .. 10 at ss_cold were not run.

Worst over the seeds, HD2 at node 1 of biquad 1 / biquad 2 / the output: tt (10 seeds) -43.55 / -36.45 / -45.43 (output worst: seed 2, 200 kHz); ss_cold (6 seeds) -39.33 / -22.87 / -31.39 (output worst: seed 5, 200 kHz); ff_hot (10 seeds) -43.29 / -35.08 / -44.95 (output worst: seed 10, 200 kHz).

The worst seed, ss_cold seed 5 (HD2 -22.9 dBc at biquad 2's node 1 and -31.4 at the output at
200 kHz, -34.8 / -44.2 at 1 MHz; THD -31.2 dBc): the operating point of its 200 kHz deck (scratch
copy of the run's deck, `op`) puts biquad 2's node 2 at a DC offset of +175 mV (0.881 / 0.706 V a
side), biquad 1's node 2 at -93 mV and biquad 3's at +109 mV, against ~130 mV peak of signal on node
2: gm3, linear to +-150 mV (ota_lin), then swings its input to ~300 mV. HD3 at the output also
reached -56.0 and -45.1 dBc at ss_cold (seeds 4 and 5), beyond the budget's -58.

At 200 kHz the tone sits below code 0's centre on some seeds (the chain would trim I_TUN instead;
the bench measures there): tt seeds 6 and 10 (code 0 at 213.2 and 202.6 kHz), ff_hot seeds 2, 3, 6
and 10 (202.0 .. 217.3 kHz), detuned up to 8.7 %.

**Where it is made.** Scratch copies of the run's cells and levels, /work/scratch-hd (not in the
repository), tt, seed 2 (the worst at tt), 200 kHz, code 2. The kit's device models divide only the
mismatch draw by sqrt(mult), so `mult=1e12` on a device makes it nominal and leaves every other
device's draw and the draw order as they were (a copy with no device changed gave the run's figures
to 0.01 dB). "Only X" keeps X's mismatch and makes every other OTA and CMFB of the filter nominal.
HD2 in dBc at biquad 2's node 1 / the output:

| mismatched | b2 node 1 | output | | mismatched | b2 node 1 | output |
|---|---|---|---|---|---|---|
| everything (the run) | -45.40 | -45.43 | | only biquad 3 | -109.6 | -49.63 |
| none of the OTAs and CMFBs | -110.2 | -119.7 | | biquad 3's gm1 / gm2 / gm3 / gm4 | | -70.2 / -60.4 / -56.6 / -58.2 |
| only biquad 1 | -70.0 | -78.6 | | biquad 3's two CMFBs | | -95.1 |
| only biquad 2 | -45.30 | -53.36 | | biquad 3's gm3, only P1..P4 | | -55.92 |
| biquad 2's gm1 / gm2 / gm3 / gm4 | -61.8 / -64.0 / -62.3 / -57.2 | | | biquad 3's gm3, only the sinks | | -90.3 |
| biquad 2's two CMFBs | -80.0 | | | biquad 3's gm3, only pair, tails, R_S | | -99.7 |
| biquad 2, only P1..P4 (four OTAs) | -62.79 | -72.98 | | biquad 3's gm3, only the rest | | -90.0 |
| biquad 2, all but P1..P4 | -45.33 | -53.33 | | | | |
| biquad 2, only the sinks MN1/MN2, MNC1/MNC2 | -60.39 | -63.64 | | | | |
| biquad 2, only pair, tails, R_S | -66.04 | -75.83 | | | | |
| biquad 2, only the rest (T3/T4, cascodes, VNC, RY, C_S) | -81.94 | -90.31 | | | | |

- Nothing outside the OTAs makes HD2 (dac6, the capacitors, the detector, the bias: -110 dBc and
  under with every OTA and CMFB nominal); the CMFB loops' own mismatch is 16 .. 38 dB under the
  OTAs'.
- Biquad 3 adds by parts: its four OTAs' figures sum by amplitude to -48.0 dBc against its -49.6,
  gm3 (the OTA driven from node 2, ~1.4 times node 1's swing at f0 with C1 = 2 C2) the largest, and
  within gm3 the translinear loop P1..P4 is the whole of it (-55.9 against -56.6): the D9 mechanism,
  HD2 ~ eps X / 4 (docs/notes/filter-ota-hd2-mismatch.md).
- Biquad 2 does not add by parts: its four OTAs alone give -57.2 .. -64.0 (-48.9 summed by
  amplitude, -48.7 with the CMFBs) and together -45.3; by device groups the sinks alone give -60.4, the pair, tails and
  R_S alone -66.0, P1..P4 alone -62.8, and all but P1..P4 together -45.3. HD2 there is not linear in
  the mismatch: it comes from two groups together, the sinks' and the input stage's.
- The nodes sit at DC offsets of tens of mV (operating points of the same decks, differential):
  biquad 1 node 1 / node 2 -25 / +16 mV, biquad 2 +52 / +9 mV, biquad 3 -52 / +128 mV, against
  ~100 mV peak of signal. Node 1's offset is the loop OTA gm4's input offset (biquad 2's gm4 alone:
  +50.7 mV at node 1), node 2 takes the offsets of gm1 .. gm3 (gm3 alone: +67 mV). The offsets
  add (gm1 .. gm4 alone sum to biquad 2's +51.5 / +34.2 mV within 1.3 mV). An OTA's sinks carry I_C
  each; a relative mismatch d between them moves the output split by d/2, which the loop holds by
  d/2 I_B (R_S + 2/gm), ~0.37 d V, at the OTA's input: d = 10 % is ~37 mV. At 200 kHz I_C is about
  0.7 uA (I_C = 2 I_DAC, I_DAC ~ a k I_TUN with a = 1.20, k ~ 0.72, I_TUN 0.4 uA) in 2/1 devices,
  about six times less than at 1 MHz, where HD2 at the output is lower on 8 of the 10 tt seeds.
- In a scratch copy with every OTA's sinks MN1/MN2 at 4/2 (same W/L, four times the area) and the
  CMFB diode at 1/2 (the same quarter), the same seeds give: seed 2, 200 kHz, -45.43 -> -50.78 dBc
  at the output (biquad 2's node 1 -45.40 -> -52.41); seed 10, 200 kHz, -46.05 -> -55.62 (biquad
  2's node 1 -36.45 -> -43.50, biquad 1's -43.55 -> -51.13). Not applied: the design files are
  another change's; the sinks' gates load each node's CMFB line four times more (attempt 3 of
  docs/notes/filter-current-plan.md lost cmfb_pm that way) and cmfb_pm was not run; and the
  figure is still above -60.

**What it points to.** Two mechanisms, both from the new current plan's larger R_S I_B (0.73 V
across the pair at 5 uA), the second the larger at ss_cold: the translinear loops' mismatch (HD2 ~ eps X / 4, biquad 3 here, 200 kHz
and 1 MHz alike) and the DC offsets that the output sinks' mismatch sets at the nodes (tens of mV at
200 kHz, where the sinks carry the least current), with which the input stage's own mismatch makes
HD2 in biquad 2. The first wants the loop devices matched better without their gate capacitance on
D1/D2 (docs/notes/filter-ota-hd2-mismatch.md); the second the sinks' current matched at the low
end of the current range (more area, or a higher overdrive at the same area), with the CMFB loop's
phase margin measured beside it.

**Still open.** Row filter_hd2 is missed at every corner (signoff/pending). ss_cold has 6 seeds
with figures of 10 (seed 7 timed out, 8 .. 10 not run); its operating points at 1 MHz need a
faster path than the settled power-up. Not run: the drawn
biquad 2 (its layout is being redrawn), the chain over seeds on this tree, cmfb_pm with larger
sinks, any device-level split at ss_cold, ff_hot or 1 MHz (only tt, seed 2, 200 kHz was split).
