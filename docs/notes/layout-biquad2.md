# layout: biquad 2 drawn (cell biquad2)

Biquad 2 of the filter (`spice/filter.spice`'s xb2: subckt `biquad`, c1w = 30, c1bw = 90) drawn
in Magic by `layout/biquad.tcl` (`make layout`), checked and simulated by `signoff/biquad.toml`
(kind analog, row `biquad_cmfb_pm` of the locked `signoff/biquad.limits.toml`). Figures below are
from the **extracted layout** (Magic, capacitance only) unless marked schematic. The cell was
drawn first for the filter's first current plan (2026-12-23) and redrawn on 2026-12-24 for the
second (6037507: xschem/ota.sch, cmfb.sch and spice/biquad2.spice); the figures are the redrawn
cell's, on the worktree of 2026-12-24 on 6037507, unless marked as the first plan's drawing's. The PNG
is `docs/plots/biquad_layout.png` (layout/plot.py, made by `make layout`).

## What is drawn

| part | as drawn |
|---|---|
| cell | `biquad2`, 463.3 x 271.0 um (125,560 um2; the first plan's drawing 442.0 x 271.0, 119,800 um2), ports of `biquad`: VDD VSS INP INN OUTP OUTN CAPSEL VBT VCM ICP CMO1 CMG1 CMO2 CMG2, each a label on its m3 spine |
| schematic | `spice/biquad2.spice`, hand-written: the devices of xschem/ota.sch and cmfb.sch (same sizes) without the leaves' wire-load capacitors, which LVS refuses as ideal elements and the extraction replaces; that is why it is not an xschem netlist of those leaves |
| devices | the kit's generators (sky130::*_draw with the kit's defaults), one cell a size, each in its own guard ring (p-tap to VSS, n-tap to the device's body net) |
| OTA rows (4) | R_S, C_S (two 2.83 x 2.83 um MIM halves in opposite senses), the tails, the input pair 64/0.5 as two halves of 2 x 16/0.5, A B B A; MNX, MPX; P1..P4 in halves of 5 x 10/0.5, A B B A each; the output cascodes 80/2 as 4 x 20/2, the output tails 32/2 as 2 x 16/2, RY |
| sink rows (2) | for each OTA of the node its VNC source MTV 2/2 and diode MNV 0.42/16 and its sink cascodes MNC1/MNC2 (2 x 8/0.5), then the node's sinks MN1/MN2 (2/1) side by side at the right end; node 1's row holds gm1, gm2 and gm3's, node 2's gm4's; each beside its node's CMFB cell |
| CMFB cells (2) | tails, sense halves A C, VCM halves B D (VCMFB on their middle diffusion), the diode 0.5/1 at the right end |
| resistors | RS 16 legs of 17.62 um (snake): extracted l = 279.97 (16 legs less 1.95 um for the bends; a leg off the 10 nm grid extracts 3.9 um longer), one parameter `RS_L` in the script; RY 4 legs of 11.36 um, l = 46.01 |
| capacitors | 12 x 14 MIM units of 12.6 x 12.6 um (0.327 pF), one top net a column, columns P1 N2 N1 N1 P2 P1 N1 P2 P1 P1 N2 N1 (every group's centroid at the middle, P and N neighbours alike); the top row holds the cores: C1 = 4 units a side, C2 = 2; the banks 52 and 26 units; 42 dummy units (top tied to bottom, VSS) on three sides (unchanged in the redraw) |
| wiring | a row cell a block: m2 bars over each device, m3 stubs to the m2 tracks of a channel above the row; the CMFB gate lines without stubs (the sinks' gates on one m2 bar, the CMFB cell's output on its source bars and the diode's gate bar); port tracks to one m3 spine a net; the array's columns leave on m5 (nodes) and m2 (bank bottoms) buses |

C1/C2 equivalents for the schematic: C1 MIM 4 x 158.76 = 635 um2 (a 25.2 x 25.2 um square,
1.31 pF), C2 2 units = 317.5 um2 (17.8 x 17.8, 0.65 pF), banks 8256 um2 (90.9 x 90.9) and
4128 um2 (64.2 x 64.2); C1/C2 = 2 exactly in MIM. The squares are smaller than the schematic's
30 x 30 and 21 x 21 because the drawn nodes carry capacitance that the schematic leaves out
(about 0.5 pF on node 1, 0.25 pF on node 2 at CAPSEL = 0):
docs/notes/layout-biquad2-node-capacitance.md. With these, the redrawn biquad 2 has the
schematic biquad's f0 at tt within 0.5 % and its Q within 1.7 % (below), as the first plan's drawing had.

## Checks and figures

`signoff run signoff/biquad.toml -j 2 --out /work/runs-layout/biquad_r8` on the committed script:
SIGNOFF PASS (DRC zero in the KLayout deck and Magic's rules, LVS match, capacitance-only
extraction, the row at three corners, the layout fault caught); 156.5 s wall, 274.0 s of CPU
(269.9 s user + 4.2 s sys) on the shared 8 cores. Runs biquad_r6 and r7, the same drawing before
the script's comments were brought up to date, gave the same figures and the same extracted
netlist. `make layout` takes a few seconds.

| figure (extracted, run biquad_r8) | tt | ss_cold | ff_hot |
|---|---|---|---|
| biquad_cmfb_pm (worst, >= 55 deg) | 55.57 | 59.18 | 56.82 |
| node 1 loop, I_TUN 0.1 / 5 uA | 70.2 / 55.6 | 68.4 / 59.2 | 73.2 / 56.8 |
| node 2 loop, I_TUN 0.1 / 5 uA | 82.8 / 74.0 | 82.2 / 76.7 | 83.8 / 74.5 |
| schematic biquad2.spice, same bench (`--schematic`), worst | 54.52 | 62.34 | 54.89 |
| first drawing of the new sizes (run biquad_r1), worst | 50.20 | 55.38 | 51.48 |

Node 1 at the highest control current is the worst loop at every corner. The margin is 0.57 deg
at tt. The schematic itself misses the row at tt and ff_hot: the drawing meets it because its
nodes carry wiring that the schematic leaves out and its CMFB gate lines carry little.
docs/notes/layout-biquad2-redraw.md has the first drawing of the new sizes (50.2 deg), its cause,
the seven steps to this one, and what is out of the layout's reach (about 58 deg at tt even with
no wire on the lines).

Wiring capacitance (sum of the extracted netlist's capacitors; to AC ground = to the supplies and
bias lines, VSS being the substrate too):

| | first plan's drawing (6037507's script, same extraction) | redrawn (run biquad_r8) |
|---|---|---|
| all wiring (figure biquad2.wiring_fF) | 5980 fF | 6886 fF |
| node 1's CMFB line: CMG1 + CMO1 | 33.9 + 12.8 fF | 7.3 + 5.7 fF |
| node 2's CMFB line: CMG2 + CMO2 | 11.1 + 13.0 fF | 3.0 + 6.0 fF |
| OUTP / OUTN, in all | 1148.1 / 1149.4 fF | 1216.5 / 1218.3 fF |
| OUTP / OUTN to AC ground | 181.8 / 175.7 fF | 213.3 / 207.2 fF |
| N2P / N2N to AC ground | 95.5 / 95.9 fF | 114.1 / 114.1 fF |
| bank 1 bottom plates to AC ground (B1P / B1N) | 198.7 / 201.3 fF | 198.8 / 201.3 fF |

The P-N balance of docs/notes/layout-biquad2-hd2.md holds (OUTP - OUTN 6.1 fF to AC ground,
6.0 before). The first plan's drawing's figures come from 6037507's layout/biquad.tcl run in a scratch
folder and extracted with signoff's extraction commands (its LVS no longer matches the new
schematic, so `signoff extract` refuses it); the same commands on the redrawn cell give 6883 fF,
against signoff's 6886.

Biquad 2 alone against the schematic biquad (scratch AC decks in /work/runs-layout/f0, not a row:
I_TUN 2 uA, code 27, I_DAC 2.4 uA into the bench's ICP diode, inputs +-0.5 V AC differential,
outputs loaded by 20 fF a side, each CMFB loop closed; f0 = sqrt(f_-3dB,lo f_-3dB,hi); ngspice
with the models of run biquad_r6's decks, that run's extracted netlist (the same as r8's), and spice/biquad.spice
with the xschem leaves of `make netlist`):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| f0, extracted biquad2 (kHz) | 1073.6 | 977.5 | 1057.1 |
| f0, schematic `biquad` c1w = 30 (kHz) | 1068.8 | 921.9 | 1126.1 |
| Q, extracted / schematic | 1.515 / 1.490 | 1.401 / 1.372 | 1.606 / 1.614 |

The corners move the extracted f0 against the schematic's by +6.0 % (ss_cold) and -6.1 %
(ff_hot), as in the first plan's drawing (+5.0 / -6.1 %): the wiring does not follow the MIM corners
(docs/notes/layout-biquad2-node-capacitance.md). The gain at f0 was not compared for the redrawn
cell (the first plan's drawing read 0.3 .. 0.4 dB over the schematic: docs/notes/layout-biquad2-gain.md).

### The first plan's drawing, for reference

`signoff run signoff/biquad.toml` at 2026-12-23: SIGNOFF PASS, 26.9 s wall, 73.5 s of CPU.
biquad_cmfb_pm 56.69 / 64.66 / 56.83 deg (tt / ss_cold / ff_hot; schematic with 15 x 15 um units
64.54 / 74.03 / 63.66). Biquad 2 alone (the same scratch bench, I_TUN 2 uA, code 27): f0
1001.5 / 890.9 / 972.6 kHz against the schematic's 1001.5 / 848.2 / 1035.8; Q 1.317 / 1.246 /
1.329 against 1.297 / 1.213 / 1.330; gain at f0 -0.58 / -1.19 / -0.47 dB against -0.96 / -1.59 /
-0.73. In the filter (a scratch copy with biquad2 listed in signoff/bident_sine.toml and
spice/filter.spice's xb2 on it, biquads 1 and 3 schematic, nominal sample, tt): filter_ac f0_khz
995.9, cmfb pm_deg 58.92 / 66.28 / 59.31, chain_1m THD -51.73 dBc, HD2 -66.5, HD3 -51.98, amp_mv
118.0, idd_ua 279.0, ref_code 31. None of the filter runs was repeated with the redrawn cell.

## Not done or not checked

- MOS dummies: none. Each half of a pair sits in its own, identical guard ring (and, for the
  PMOS, its own identical n-well), so every half sees the same diffusion, poly and well edges
  inside its ring; only what lies beyond the rings differs at the ends of an A B B A group. The
  MIM array, where each unit's edges see its neighbours' plates, has its dummy ring on three
  sides (the fourth is where the columns leave).
- Antenna and density rules are not run by signoff (its notes say so); mismatch is not simulated
  for the row (no `samples`).
- CAPSEL = 1 (the banks switched in) is not simulated, as for the schematic filter.
- The corners move the extracted biquad's f0 against the schematic's by -6.1 .. +6.0 %, because
  the extraction's wiring and bank bottom-plate capacitance do not follow the MIM corners
  (docs/notes/layout-biquad2-node-capacitance.md).
- The redrawn cell is not run in the filter (filter_ac, cmfb, chain_1m with the drawn biquad 2),
  and its gain at f0 is not compared with the schematic's.
- The OTAs' and the sinks' devices are drawn as fingers (20/2, 16/0.5, 8/0.5, 16/2 ...) while the
  leaves give single wide devices; the models bin them apart (docs/notes/layout-biquad2-gain.md),
  so the schematic's figures do not predict the drawn cell's exactly.
