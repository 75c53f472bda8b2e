# layout: biquad 2 drawn (cell biquad2)

Biquad 2 of the filter (`spice/filter.spice`'s xb2: subckt `biquad`, c1w = 30, c1bw = 90) drawn
in Magic by `layout/biquad.tcl` (`make layout`), checked and simulated by `signoff/biquad.toml`
(kind analog, row `biquad_cmfb_pm` of the locked `signoff/biquad.limits.toml`). Figures below are
from the **extracted layout** (Magic, capacitance only) unless marked schematic; every run is on
the uncommitted tree at 2026-12-23. The PNG is `docs/plots/biquad_layout.png` (layout/plot.py,
made by `make layout`).

## What is drawn

| part | as drawn |
|---|---|
| cell | `biquad2`, 442.0 x 271.0 um (119,800 um2), ports of `biquad`: VDD VSS INP INN OUTP OUTN CAPSEL VBT VCM ICP CMO1 CMG1 CMO2 CMG2, each a label on its m3 spine |
| schematic | `spice/biquad2.spice`, hand-written: the devices of xschem/ota.sch and cmfb.sch (same sizes) without the leaves' wire-load capacitors, which LVS refuses as ideal elements and the extraction replaces; that is why it is not an xschem netlist of those leaves |
| devices | the kit's generators (sky130::*_draw with the kit's defaults), one cell a size, each in its own guard ring (p-tap to VSS, n-tap to the device's body net) |
| pairs | M1/M2, MP1/MP2 and MP3/MP4 split in halves, A B B A in the row |
| resistors | RS 12 legs of 12.675 um (snake), RY 4 legs of 11.36 um: extracted L = 150.99 and 46.01 um for LVS (the snake's bends count -1.11 and +0.57 um); simulated as l = 152.4 and 46.01 |
| capacitors | 12 x 14 MIM units of 12.6 x 12.6 um (0.327 pF), one top net a column, columns P1 N2 N1 N1 P2 P1 N1 P2 P1 P1 N2 N1 (every group's centroid at the middle, P and N neighbours alike); the top row holds the cores: C1 = 4 units a side, C2 = 2; the banks 52 and 26 units; 42 dummy units (top tied to bottom, VSS) on three sides |
| wiring | a row cell a block (4 OTAs, 2 CMFB cells, the 4 CAPSEL switches): m2 bars over each device, m3 stubs to the m2 tracks of a channel above the row; port tracks to one m3 spine a net; the array's columns leave on m5 (nodes) and m2 (bank bottoms) buses |

C1/C2 equivalents for the schematic: C1 MIM 4 x 158.76 = 635 um2 (a 25.2 x 25.2 um square,
1.31 pF), C2 2 units = 317.5 um2 (17.8 x 17.8, 0.65 pF), banks 8256 um2 (90.9 x 90.9) and
4128 um2 (64.2 x 64.2); C1/C2 = 2 exactly in MIM. The squares are smaller than the schematic's
30 x 30 and 21 x 21 because the drawn nodes carry capacitance that the schematic leaves out
(about 0.5 pF on node 1, 0.25 pF on node 2 at CAPSEL = 0):
docs/notes/layout-biquad2-node-capacitance.md. With these, the extracted biquad 2 has the
schematic biquad's f0 at tt and its Q within 1.5 % (below).

## Checks and figures

`signoff run signoff/biquad.toml`: SIGNOFF PASS (DRC zero in the KLayout deck and Magic's rules,
LVS match, capacitance-only extraction, the row at three corners, the layout fault caught);
26.9 s wall, 73.5 s of CPU (71.1 s user + 2.3 s sys), on the shared 8 cores. `make layout`
takes about 1.5 s.

| figure (extracted) | tt | ss_cold | ff_hot |
|---|---|---|---|
| biquad_cmfb_pm (worst, >= 55 deg) | 56.69 | 64.66 | 56.83 |
| node 1 loop, I_TUN 0.1 / 5 uA | 69.8 / 56.7 | 69.0 / 64.7 | 70.4 / 56.8 |
| node 2 loop, I_TUN 0.1 / 5 uA | 83.5 / 77.2 | 83.2 / 81.1 | 83.8 / 77.3 |
| schematic with 15 x 15 um units (biquad2.spice, same bench) | 64.54 | 74.03 | 63.66 |

Node 1 at the highest control current is the worst loop, as in the schematic filter. The margin
is 1.7 deg: docs/notes/layout-biquad2-cmfb-line.md has where the 8 deg went and what is left to
try.

Biquad 2 alone against the schematic biquad (a scratch AC bench, not a row: I_TUN 2 uA, code 27,
outputs loaded by 20 fF a side; f0 = sqrt(f_-3dB,lo f_-3dB,hi)):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| f0, extracted biquad2 (kHz) | 1001.5 | 890.9 | 972.6 |
| f0, schematic `biquad` c1w = 30 (kHz) | 1001.5 | 848.2 | 1035.8 |
| Q, extracted / schematic | 1.317 / 1.297 | 1.246 / 1.213 | 1.329 / 1.330 |
| gain at f0, extracted / schematic (dB) | -0.58 / -0.96 | -1.19 / -1.59 | -0.47 / -0.73 |

The extracted biquad has 0.3 .. 0.4 dB more gain at f0 than the schematic: its devices are the
drawn fingers, which the models bin apart from the leaves' single wide devices
(docs/notes/layout-biquad2-gain.md).

In the filter: a scratch copy of the tree with biquad2 listed in signoff/bident_sine.toml (its
layout key, and in the chain benches' cell lists) and spice/filter.spice's xb2 on it, biquads 1
and 3 still schematic, nominal sample; beside it the same copy with the schematic biquad 2:

| bench (generator's configuration), tt unless named | drawn biquad 2 | schematic biquad 2 |
|---|---|---|
| filter_ac f0_khz / f0_ratio_eq5 / gain_db | 995.9 / 0.997 / -8.71 | 998.4 / 0.999 / -9.14 (README, run D) |
| cmfb pm_deg (row cmfb_pm): tt / ss_cold / ff_hot | 58.92 / 66.28 / 59.31 (biquad 2 node 1 at 5 uA the worst) | 64.97 / 73.95 / 64.44 (README) |
| chain_1m thd_dbc / hd2_dbc / hd3_dbc | -51.73 / -66.5 / -51.98 | -51.62 / -101.0 / -51.74 |
| chain_1m amp_mv / idd_ua / ref_code | 118.0 / 279.0 / 31 | 112.9 / 282.3 / 31 |

## Not done or not checked

- MOS dummies: none. Each half of a pair sits in its own, identical guard ring (and, for the
  PMOS, its own identical n-well), so every half sees the same diffusion, poly and well edges
  inside its ring; only what lies beyond the rings differs at the ends of an A B B A group. The
  MIM array, where each unit's edges see its neighbours' plates, has its dummy ring on three
  sides (the fourth is where the columns leave).
- Antenna and density rules are not run by signoff (its notes say so); mismatch is not simulated
  for the row (no `samples`).
- CAPSEL = 1 (the banks switched in) is not simulated, as for the schematic filter.
- The corners move the extracted biquad's f0 against the schematic's by -6 .. +5 %, because the
  extraction's wiring and bank bottom-plate capacitance do not follow the MIM corners
  (docs/notes/layout-biquad2-node-capacitance.md).
