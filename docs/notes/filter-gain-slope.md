# filter: the chain's peak gain still moves with the code at ss_cold and ff_hot (row gain_flat, open)

Design review D12: the search ends at the amplitude's maximum, so a peak gain that moves with
the code puts the search above (or below) the AC centre (docs/notes/model-search-gain-slope.md).
The current plan of xschem/ota.sch (I_C = 2 I_DAC with R_S doubled, cascoded sinks on VNC, 80/2
output cascodes, C_S = 2 x 16 fF across R_S) was meant to make the gain flat.

## The bench

`filter_gain` (benches/filter_gain.py, command bench): chain.py's AC deck (bias, oscillator held
in reset, dac6, filter, detector and kit buffers as in the core, 0.5 pF a side pin load, the
settled power-up as the last resort of the operating point, a peak under -30 dB refused) at
I_TUN = 0.2 and 2 uA (100 kHz and 1 MHz by eq. 1's nominal 0.5 MHz/uA, not trimmed), codes 0,
16, 32, 48, 63, one ngspice run a tone. Figures: each code's peak gain, the spread (largest minus
smallest) a tone, `gain_spread_db` the worse tone; at code 32 each biquad's Q from its own node 1
over its input (f0 over the -3 dB band, from a second sweep over f_nom/8 .. 8 f_nom) and the
chain's -3 dB band over f0. Row `gain_flat`: max 0.25 dB at tt, ss_cold and ff_hot (the reason is
in signoff/bident_sine.toml beside the row). Measures tested in tests/test_filter_gain.py.

## Figures

`signoff sim signoff/bident_sine.toml filter_gain --corner C --schematic --samples 0 -j 1`, the
tree of 6037507 with this bench, schematic (biquad 2 from spice/biquad2.spice), nominal:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| peak gain, 100 kHz, code 0 -> 63 (dB) | -8.380 -> -8.374 | -9.277 -> -9.442 | -8.090 -> -7.853 |
| gain_spread_100k_db | 0.007 | 0.165 | 0.238 |
| peak gain, 1 MHz, code 0 -> 63 (dB) | -8.244 -> -8.145 | -9.829 -> -10.347 | -6.876 -> -6.065 |
| gain_spread_1m_db | 0.099 | **0.518** | **0.812** |
| Q b1 / b2 / b3 at code 32, 100 kHz | 1.505 / 1.544 / 1.501 | 1.437 / 1.456 / 1.414 | 1.543 / 1.598 / 1.563 |
| Q b1 / b2 / b3 at code 32, 1 MHz | 1.513 / 1.550 / 1.510 | 1.400 / 1.398 / 1.389 | 1.633 / 1.726 / 1.655 |
| chain -3 dB band over f0, 100 kHz / 1 MHz | 0.406 / 0.404 | 0.416 / 0.424 | 0.402 / 0.389 |
| cpu_s | 165 | 541 | 161 |

A second run of each corner with the row in place gave the same figures (cpu_s 240 / 557 / 203,
tt / ss_cold / ff_hot, the machine shared; ss_cold's 1 MHz run takes 433 s of it):
signoff sim judged gain_flat met at tt and missed at ss_cold and ff_hot.

The spread is monotonic in the code at every corner: the gain rises with the code at tt and
ff_hot and falls at ss_cold. The first cut's 1.17 dB at 1 MHz, tt, is now 0.10 dB; ss_cold and
ff_hot miss at 1 MHz, 100 kHz is met at every corner (ff_hot 0.012 dB inside). Each biquad's Q is near or over
the design's sqrt 2 (the first cut's chain read 1.30, docs/notes/model-search-gain-slope.md). Biquad 2's f0 in these runs sits ~1.34 times
above biquads 1 and 3 (1031 against 772 kHz at tt, code 0): spice/biquad2.spice's MIM is sized
for the drawn cell's extra node capacitance, which a schematic run leaves out.

## Cause: the OTA's excess phase at f0 changes with the code, by corner

A Gm-C biquad whose loop OTAs lag by phi at f0 gains a negative damping conductance ~2 Q Gm phi
on node 1: its peak gain rises by ~2 Q phi (0.45 dB a degree a biquad at Q 1.5, ~1.36 dB a degree
for the chain). A phi that stays the same over the code only raises Q; a phi that changes over
the code tilts the gain. Scratch runs (ngspice, the ota cell alone at the chain's operating
point: ICP, VBT, the CMFB line and the node common mode read from the AC deck's op at codes 0
and 63; outputs held on sources; a 0 V source between P3 and the cascode PC3 splits the phase):

| at 1 MHz (2 uA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gm's phase at f0, code 0 (0.79 MHz) / code 63 (1.51 MHz) | -1.68 / -1.76 deg | -0.67 / -0.05 | -2.60 / -3.28 |
| change over the code | -0.08 deg | +0.62 | -0.69 |
| of it: D1/D2 pole with the R_S C_S lead | +0.34 | +0.89 | -0.12 |
| of it: the output cascode PC3/PC4 | -0.42 | -0.26 | -0.57 |
| predicted chain spread (1.36 dB a degree) | +0.11 dB | -0.85 | +0.93 |
| measured (filter_gain) | +0.10 | -0.52 | +0.81 |

- **D1/D2 pole against the C_S lead.** Without C_S the D1/D2 node lags by 1.63 / 1.08 / 2.05 deg
  at 1.51 MHz (tt / ss_cold / ff_hot): a pole at 53 / 80 / 42 MHz, time constant 3.0 / 2.0 /
  3.8 ns (gm(P1) = I_B / (n U_T), fixed by I_B and falling with temperature). The lead of
  R_S C_S is 4.2 / 5.2 / 3.0 ns (res_high_po and MIM both high at ss, low at ff). Both move
  the same way over the corners: the net lead is +1.2 / +3.2 / -0.8 ns, a 4 ns spread, against
  1.8 ns from the lag alone. Both terms grow with f0, so with the code.
- **The output cascode.** PC3/PC4 (80/2 lvt) lag by 2.0 .. 4.6 deg at f0; their pole follows
  gm(PC3) / C, so it would hold its phase at f0 in weak inversion, but it changes by 0.26 ..
  0.57 deg from code 0 to 63 (gm grows slower than I_C towards moderate inversion at 6.7 uA).
- **Output conductance** (PMOS side, cascoded sinks and all, same runs): Re(Y_out) / Gm 0.81 ->
  0.73 % (tt), 1.13 -> 0.99 % (ss_cold), 0.69 -> 0.62 % (ff_hot) from code 0 to 63: a change of
  0.07 .. 0.14 % of Gm, three OTA outputs on node 1 and one on node 2 (which counts twice), worth
  ~0.04 dB a biquad. Not the cause.
- **CAPSEL switches' off-state:** the chain at ff_hot, 1 MHz, with both banks and their switches
  removed from every biquad: 0.809 dB against 0.812. Not the cause (the kit's MIM has no
  bottom-plate capacitance in a schematic run; the drawn cell has not been run here).
- **CMFB cells:** their sense gates only load the nodes capacitively; with the banks out and
  the output conductance above, no loss term is left that changes with the code by more than
  ~0.1 %. Not probed apart.

## Attempts (scratch copies of the netlisted cells, the chain's AC deck, 1 MHz, codes 0 and 63; not kept)

Each predicted first with the ota alone over C_S = 0, 9, 16, 24, 32, 48, 64 fF at the three
corners (the C_S giving the smallest worst corner kept), then run in the chain:

1. **C_S alone.** Chain spread at ss_cold: 16 fF +0.125, 32 fF -0.518, 64 fF -1.635 dB; at
   ff_hot: 32 fF +0.812, 64 fF -0.142. ss_cold is flat near 19 fF and ff_hot near 59 fF (linear between the runs): no one
   C_S meets both (predicted best worst corner 0.93 dB, at today's 32 fF).
2. **PC3/PC4 80/2 -> 40/1 (same W/L), C_S 24 fF:** tt +0.144, ss_cold -0.159, ff_hot +0.626 dB.
   The cascode's lag falls (its gate area is a quarter), but the PMOS side's conductance rises
   from 0.81 to 1.69 % of Gm (tt) and the chain's gain falls 2.4 dB at tt (-8.24 -> -10.60).
3. **As 2, with P1..P4 100/0.5 -> 50/0.5 (half the D1/D2 capacitance) and C_S 16 fF:** tt +0.151,
   ss_cold -0.122, ff_hot +0.657 dB. The lag and the lead both shrink, but ff_hot keeps the
   lag that grows with the code; P1..P4's current density doubles (HD3 not run).

**Fix (not made).** A lead from a MIM across a poly resistor cannot follow a lag of
C_D n U_T / I_B over the corners (its 3.0 -> 5.2 ns against the lag's 3.8 -> 2.0 ns, ff_hot to
ss_cold). The gain stays flat only if the excess phase at f0 is independent of the code at every
corner: either the D1/D2 pole and the cascode's pole are pushed far enough that their change over
the code is under ~0.18 deg (0.25 dB / 1.36 dB a degree) from 0.79 to 1.51 MHz, i.e. a D1/D2
time constant under 0.7 ns (a pole above ~230 MHz) with the cascode's share on top, which 5 uA in weak inversion does not give with 100 um of translinear gate; or the
lead is made by a device that tracks gm(P1) (a replica of the D node at I_B, not a MIM across
R_S). The ota cell and biquad 2's layout both change with it. Row gain_flat stays on
signoff/pending.

**With biquad 2 redrawn and extracted.** The figures above are from `--schematic` runs, in which
biquad 2 came from spice/biquad2.spice; that netlist carries none of the drawn wiring, so biquad 2
sat ~1.34 times above biquads 1 and 3 in f0. With the redrawn cell extracted and R_S 0.69/260
(`signoff sim signoff/bident_sine.toml filter_gain --corner C --samples 0`, tree of 42a9d44):
0.327 dB at tt and 1.048 dB at ff_hot at 1 MHz (0.025 and 0.265 at 100 kHz), the gain rising with
the code; ss_cold gave no value there (the bench's 15 min time-out on a loaded machine, now 30).
The drawn nodes' wiring adds lag that the C_S lead, sized on the schematic, no longer meets at tt.
The clean-clone CI run gives all three corners (README, signoff/pending).
