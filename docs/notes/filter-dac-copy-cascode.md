# filter: the DAC's input copy followed the DAC's diode, not I_TUN (D15)

**Symptom.** At tt the reference code was 8 at 100 kHz against 27 at 1 MHz (ref_100k: f0 at code 27
over f_osc 1.243; ref_1m 1.001), so the tracking budget x0.80 .. x1.25 was spent at the low end.
One term: vi_conv's copy of I_TUN for dac6 (MTCP, 40/2, gate and source shared with the diode MTUN,
drain on ITUN_CP, the DAC's pfet diode) did not copy I_TUN.

**Cause.** MTCP sat at the DAC diode's level, MTUN at its own VGS. In weak inversion the current
rises with VDS (DIBL), so the copy read +9 % at 0.1 uA at tt (VDS 0.95 against 0.50 V), +17 % at
ff_hot (1.43 against 0.37 V) and -10 % at ss_cold, 5 uA (0.19 against 0.74 V: ITUN_CP, VDD - VSG of
the DAC's lvt diode at 1.62 V, lies below ITUN). A plain cascode at ITUN's level (the stacked-diode
mirror) has no room: ITUN_CP sits below ITUN at ss_cold at every current (1.00 against 1.12 V at
0.1 uA) and at tt above ~3 uA.

**Fix** (xschem/vi_conv.sch). MTUN, MTCP and MIB are self-cascoded: each 40/2 device is the lower
half of a composite whose upper half is a 40/1 lvt device with the same gate (MTUNC and MIBC as
diodes, MTCPC with its drain on ITUN_CP). The lvt upper half needs less VGS, so it holds the lower
half's drain 0.11 .. 0.13 V (3 .. 6 U_T) above node r; MTCPC, matched to MTUNC at the same current
and source level, holds MTCP's drain at MTUN's, whatever ITUN_CP does. ITUN's level is as before
(0.75 .. 1.33 V). MIB gets the same upper half so that the translinear pair MTUN/MIB stays at one
VDS: MTUN alone at the lower VDS raised I_out by 11 % at 0.1 uA (tt).

**Copy** I_TUN_CP / I_TUN (I_TUN the current into the pin; scratch DC deck: bias + vi_conv with
vi_loop's loads, dac6 on ITUN_CP; schematic, one nominal sample):

| I_TUN (uA) | 0.1 | 0.2 | 0.5 | 1 | 2 | 5 |
|---|---|---|---|---|---|---|
| tt, before | 1.086 | 1.072 | 1.052 | 1.034 | 1.015 | 0.990 |
| tt, after | 1.003 | 1.002 | 1.002 | 1.001 | 1.001 | 0.999 |
| ss_cold, before | 0.973 | 0.961 | 0.944 | 0.931 | 0.919 | 0.902 |
| ss_cold, after | 0.999 | 0.999 | 0.998 | 0.998 | 0.997 | 0.995 |
| ff_hot, before | 1.168 | 1.153 | 1.129 | 1.107 | 1.083 | 1.048 |
| ff_hot, after | 1.007 | 1.006 | 1.005 | 1.005 | 1.004 | 1.003 |

The +0.7 % left at ff_hot, 0.1 uA is MTCPC's own DIBL (VDS 1.33 against MTUNC's 0.27 V) on a lower
half at VDS 3.2 U_T; the -0.5 % at ss_cold, 5 uA is MTCPC near its edge (VDS 65 mV, 3 U_T).
vi_conv's rows (signoff sim, tree of e76fbd9): vi_pm 81.68 / 76.87 / 83.88 deg, vi_a1_rail 369.8 /
211.9 / 402.6 mV, vi_a2_rail 509.6 / 494.9 / 427.7 mV (tt / ss_cold / ff_hot; as before),
osc_span f_low 63.56 / 53.48 / 92.31 kHz (64.64 / 54.57 / 95.68 before), f_high 2525 / 1820 / 3329 kHz,
osc_start 3.580 / 4.362 / 2.736 us. All met.

**The two sides over I_TUN** (after the fix; schematic, nominal):
- Oscillator, f_osc per uA of pin current (benches/chain.py's osc_record: bias + osc, the DAC's
  input diode and 25 fF a side, 8 periods, from a scratch command bench):

  | I_TUN (uA) | 0.1 | 0.2 | 0.5 | 1 | 2 | 3 | 5 |
  |---|---|---|---|---|---|---|---|
  | tt (kHz/uA) | 626 | 610 | 586 | 564 | 543 | 525 | 500 |
  | ss_cold | 527 | 515 | 499 | 482 | 458 | 436 | 364 |
  | ff_hot | no value | 879 | 806 | 763 | 719 | 691 | 658 |

  It is 12 / 13 / 22 % higher at 0.2 uA than at 2 uA (tt / ss_cold / ff_hot). Fitting T = 2 C_o dV / I_chg +
  t_d against I_chg (vi_conv's I_out from the DC deck): t_d = 61 / 86 / 72 ns a period (the
  comparators' delay; 6.6 / 7.8 / 10 % of the period at 2 uA). The rest: the converter's gain,
  I_out I_B / (I_R1 I_TUN) = 1.082 / 0.995 / 1.137 at 0.2 uA against 1.043 / 0.963 / 1.091 at 2 uA
  (MOUT at VDS 0.17 .. 1.28 V against MTUN's 0.12 V: DIBL); and 2.2 / 1.4 / 6.5 % more ramp current
  than I_out gives at 0.2 uA (largest at 105 C: leakage at the capacitor nodes, not traced). At ss_cold above
  3 uA MOUT leaves saturation (VDS 0.05 V at 5 uA; gain 0.81): the 364 kHz/uA at 5 uA. At ff_hot,
  0.1 uA the record had a halted period (the latch effect of osc-latch-timestep.md).
- DAC, I_C / (a k I_TUN) with dac6's output into its ICP diode (the same DC deck; codes 0 / 27 / 63
  within 0.4 % of each other, code 27 given):

  | I_TUN (uA) | 0.1 | 0.2 | 0.5 | 1 | 2 | 5 |
  |---|---|---|---|---|---|---|
  | tt | 1.107 | 1.085 | 1.059 | 1.043 | 1.030 | 1.017 |
  | ss_cold | 1.065 | 1.049 | 1.031 | 1.020 | 1.011 | 1.001 |
  | ff_hot | 1.165 | 1.128 | 1.089 | 1.067 | 1.049 | 1.032 |

  Nearly all of it is dac6's PMOS copy MPCP (VSD 1.0 .. 1.7 V into the NMOS array against the diode
  MPIN's 0.17 .. 0.86 V: +9.7 / +6.3 / +13.9 % at 0.1 uA, DIBL of the lvt pfet in weak inversion);
  the unit array behind its cascode adds 0.1 .. 0.8 %.
- The filter's own f0 per I_C, by difference (not measured alone; the OTA is being redesigned):
  from 1 MHz to 100 kHz it rises ~27 / 30 / 25 % (tt / ss_cold / ff_hot), the largest term (the
  OTA's 2/gm beside R_S).

**Reference codes** (ref_100k, ref_200k, ref_1m by `signoff sim`, schematic with biquad 2
extracted, one nominal sample; before: at 100 kHz ff3ba28's vi_conv in the same bench, at 200 kHz
and 1 MHz the figures of filter-ref-code-centre.md, which signoff/pending carried):

| tone | tt before -> after | ss_cold | ff_hot |
|---|---|---|---|
| 100 kHz | 8 -> 12 * (track 1.243 -> 1.187) | 12 -> 9 (1.180 -> 1.220) | 36 -> 48 * (0.919 -> 0.830) |
| 200 kHz | 13 -> 16 * (1.163 -> 1.120) | 20 -> 15 (1.074 -> 1.130) | 38 -> 50 (0.904 -> 0.817) |
| 1 MHz | 27 -> 28 (1.001 -> 0.988) | 33 -> 25 (0.947 -> 1.021) | 49 -> 61 (0.821 -> 0.753) |

\* The bench gave no value (ref_100k at tt and ff_hot, ref_200k at tt): the oscillator's trim
record lost or halted a period (VCP and VCN held together at 0.975 V for 40 us at ff_hot), the
simulator's latch effect of osc-latch-timestep.md. A scratch copy of chain.py with the record's step
at P/1000 instead of P/250 gave the figures marked; with the step as committed, 12 records of 8
periods at 0.15 .. 0.45 uA lost a period 2 times at tt and 3 at ff_hot after the fix, 3 at tt
and 2 at ff_hot before it: the odds did not change.

**Result.** The copy is right to 0.7 %, the codes of one corner span 12 .. 28 at tt (8 .. 27
before), but the corners spread further: the old copy's error had the oscillator's sign at the hot
corner (+8 % at 1.4 uA, ff_hot) and the opposite at ss_cold, and hid part of the filter's lag
behind the oscillator at ff_hot. ref_code_1m reads 61 and track_1m 0.753 at ff_hot (limits 57 and
0.80), both met before; they are in signoff/pending with ref_100k's rows.

**Still open.** The corner spread is the filter's (its OTA's 2/gm, being redesigned) and the
oscillator's (t_d, leakage at 105 C); dac6 keeps ~5 % of drift from 0.2 to 2 uA in MPCP. A cascode
that holds MPCP's drain at ITUN_CP's level (as MTCPC does here, minding that ITUN_CP must not fall:
MTCPC keeps 65 mV at ss_cold, 5 uA) would make I_C / (a k I_TUN) flat; alone it would raise the
low tones' codes further at ff_hot, so it belongs with the OTA's redesign and a new centre a.
Seeds were not run on these benches after the fix.

**Runs.** `signoff sim signoff/bident_sine.toml BENCH --corner C -j 1` for vi_loop, osc_span,
osc_start, ref_100k, ref_200k, ref_1m at tt, ss_cold and ff_hot on the tree of e76fbd9; the
"before" codes by the same benches with ff3ba28's vi_conv netlist in a scratch configuration; DC
decks, f_osc over I_TUN and the P/1000 reference runs from scratch decks and scratch command
benches outside the repository.
