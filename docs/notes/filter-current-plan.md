# filter: the OTA's current plan against HD2 under mismatch and the gain slope (D11, D12)

**What failed.** chain_1m at ss_cold over 6 fixed seeds (tree of ff3ba28, biquad 2 extracted): THD
-48.5 .. -37.6 dBc, two seeds over -42; chain_200k -49.3 .. -37.2, three over. HD2 was the whole
excess, made in biquads 2 and 3 (design review D11). The same filter's peak gain rose 1.17 dB from
code 0 to 63 at 1 MHz, tt, which kept the search 2 .. 3 codes above its reference (D12).

**Cause, HD2.** The current-division OTA (eq. 2) makes HD2 ~ eps X / 4 (filter-ota-hd2-mismatch.md),
eps the translinear loop P1..P4's mismatch and X = i / I_B the modulation depth at the pair:
i = v / (R_S + 2/gm) for the input swing v, and Gm = (I_C / I_B) / (R_S + 2/gm), so X = v Gm / I_C.
At a given Gm only a larger I_C, with R_S raised to hold Gm, lowers X; I_B alone moves the pole of the translinear node
D1/D2 (gm(P1) / C_D, ~40 .. 60 MHz) and X with the 2/gm share only.

**Cause, gain slope.** Each integrating node's loss conductance did not grow with Gm: the output
cascode PC3/PC4 (20/0.5) and the plain 2/2 sinks gave an output conductance ~3.8 % of Gm at the
low end of the code, falling in relative terms as I_C rose; and the D1/D2 pole's excess phase at
the loop integrators gave a Q enhancement that grows with f0. Both raise the peak gain with the
code.

**What was changed** (xschem/ota.sch, xschem/ota_in.sch, xschem/cmfb.sch, spice/biquad2.spice; the
reasons beside each device):

| device | before (ff3ba28) | now | why |
|---|---|---|---|
| output tails MT3/MT4 | 16/2 lvt, I_C = I_DAC a side | 32/2, I_C = 2 I_DAC | X halved at the same Gm |
| R_S | 0.69/151 (~72 kohm) | 0.69/280 (~134 kohm) | with I_C doubled, f0 kept; 2/gm's share halved |
| input pair M1/M2 | 16/0.5 lvt | 64/0.5 lvt | 2/gm ~ 9 kohm, ~7 % of R_S; VGS low for the tails' headroom |
| output cascodes MPC3/MPC4 | 20/0.5 lvt | 80/2 lvt | PMOS side's conductance ~1 % of Gm |
| output sinks MN1/MN2 | 2/2 on the node | 2/1 under a 16/0.5 cascode (MNC1/MNC2) | NMOS side's conductance ~20 times lower |
| VNC line | none | MTV 2/2 lvt on ICP (I_DAC/8) into MNV 0.42/16 | the cascodes' gate follows the code and I_TUN |
| C_S across R_S | none | 2 x 16 fF MIM, in opposite senses | R_S C_S ~ 4 ns leads i by ~1.5 deg at 1 MHz against the D1/D2 lag |
| CMFB diode MND | 1/2 | 0.5/1 | the sinks' length and a quarter of their W/L: the node's common mode stays put at ff_hot |
| ota_in sinks | 1/2 on the node | 1/1 under an 8/0.5 cascode on its own VNC | the same loss at the filter's input |

**Attempts** (scratch decks outside the repository, schematic, trees of 2026-12-23 and 2026-12-24;
the OTA alone as in benches/ota_lin.sp with its HD2 over fixed seeds, or the filter alone driven
by a clean sine over fixed seeds; HD2 the worst over the seeds):

| # | change | HD2 worst | other figures | kept? |
|---|---|---|---|---|
| 0 | as built (ff3ba28) | OTA, tt, 20 seeds: -42.3 dBc; filter, ss_cold, 10 seeds: -42.6 | idd_filter 214 uA (filter_ac, tt) | - |
| 1 | I_C x2, R_S x2 | OTA, tt, 20 seeds: -48.4 | | yes (the base of the rest) |
| 2 | 1 and P1..P4 area x2 | OTA, tt: -51.1 | D1/D2 pole halved: the gain slope doubled | no |
| 3 | 1, self-cascoded sinks (gate on VCMFB) | filter, ss_cold, 10 seeds: -49.7 | cmfb_pm 39 deg (limit 55): the sinks' big gates on the CMFB line | no |
| 4 | 1, self-cascoded CMFB diode | HD2 ~10 dB worse than 3 | the diode no longer the sinks' replica | no |
| 5 | 1, extra DC current into the CMFB diode | | a dead state at ss_cold, 0.2 uA | no |
| 6 | 1, explicit sink cascodes on a local VNC, CMFB as before | filter, ss_cold, 6 seeds: -49.3 | | yes |
| 7 | 6, cascode bias diode MPX 4/2 | | ota_hd3 -56.3 dBc at ss_cold (limit -58) | no |
| 8 | 6, MPX 1/2 | | the gain rose with the code at ff_hot, 100 kHz (cascode out of saturation) | no |
| 9 | 6, MPX 2/2, CMFB diode 0.5/1, C_S 32 fF | see the runs below | | yes |

**Runs of what was kept** (`signoff sim signoff/bident_sine.toml BENCH --corner C --samples 0`, nominal):
- First, on the schematic with biquad 2 from spice/biquad2.spice (`--schematic`, tree of 6037507,
  R_S 0.69/272): ota_lin over 10 seeds at tt, HD2 -75.6 .. -51.2 dBc, 5 of 10 over the
  architecture's -60 (row ota_hd2, still pending; -45.4 before); cmfb 57.3 deg; filter_ac idd_filter
  275 uA (214 before). Those chain figures are not the product's: biquad2.spice carries none of the
  drawn wiring, so in `--schematic` runs biquad 2 sits ~1.34 times above biquads 1 and 3 in f0.
- Then with biquad 2 redrawn and extracted (docs/notes/layout-biquad2-redraw.md), R_S 0.69/260, ota_in's
  R_S 0.69/458 (tree of 42a9d44) and 0.69/505 (tree of 6498ea3, marked *), tt / ss_cold / ff_hot:
  chain_1m THD -55.0 / -51.2* / -55.5* dBc, amplitude 118.8 (458) / 93.0* / 114.1* mV, reference code
  24 / 19* / 52*, idd_1m 328.4 uA at tt (335.8 with the logic's 7.4, limit 380; 351.2* at ff_hot);
  chain_200k THD -56.3 / -53.0 / -54.3* dBc, reference code 14 / 14 / 46*; cmfb 60.2 / 64.1 / 61.8 deg;
  ota_lin HD3 -63.3 / -58.9 / -67.0 dBc* (row ota_hd3, -58); filter_ac idd_filter 270 / 252 / 285 uA*,
  f0 at code 27 over eq. (5) 1.030 / 0.926 / 1.052*; ota_in_tri tail margin 167 / 16.2 / 318 mV*.

**Still open.** The chain over 20 seeds at every corner is in docs/mc.md; the filter-alone bench
over seeds is filter_hd (docs/notes/filter-hd2-where.md); the gain over the code is filter_gain
(docs/notes/filter-gain-slope.md).
