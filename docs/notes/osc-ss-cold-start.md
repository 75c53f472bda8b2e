# osc: slow start and short triangle at ss_cold (precharge, common-mode sensing)

**Symptom.** Once ss_cold had an operating point (osc-ss-cold-op.md), osc_start read start_us = 7.05
there (row: at most 5) and osc_hold 2.55 % with amplitudes of 255 / 262 mV, where VH - VL is 324 mV.

**Causes.** (1) Precharge: at 1.62 V and -40 C both halves of the 1/0.15 gates that pass VH and VL
are near threshold. After the supply ramp VCN was 0.86 .. 0.91 V at 3 us and ~0.94 V at release
(VH = 0.972 V), so during reset the sensed common mode was 16 .. 47 mV low and osc_cm's proportional
path held the trim at its minimum (1.1 nA); after release it climbed from 15 to 66 nA over 12 us and
the periods shortened from 1258 ns to 1094 ns. (2) Sensing: osc_cm's pfet followers (2/1 lvt, about
0.6 uA) have fp = VCP + VSG; at ss_cold fp - VCP falls from 0.725 V (VCP = 0.6 V) to 0.604 V (1.0 V)
because the bias device runs out of VDS near VH (gain ~0.6 above 0.8 V). The top of the triangle
reads low, and with its integrator balanced the loop held the real common mode ~20 mV high (0.83 V
against 0.81 V in osc_start), which shortens the swing.

**Fix.** `xschem/capbank.sch`: the four precharge devices are 4/0.15 (from 1/0.15).
`xschem/osc_cm.sch`: MFP, MFN, MFR are 16/1 lvt (from 2/1): fp - VCP is 0.631 .. 0.574 V over
0.6 .. 1.0 V at ss_cold (0.417 .. 0.409 V at tt, 0.193 .. 0.185 V at ff_hot). 16/0.5 was more linear
but at ff_hot VSG fell to 0.06 V, the reference fr with it, and the integral pair could no longer be
steered off (osc_cm bench op at ff_hot, 0.1 uA: CM 0.875 V); not kept.

**Runs** (schematic; `signoff sim signoff/bident_sine.toml BENCH --corner C --out build/osc_BENCH_C`):
osc_start start_us = 3.79 (tt), 4.83 (ss_cold), 2.96 (ff_hot); osc_hold drift_pct = 0.43 (tt, 365.5 /
367.1 mV), 3.48 (ss_cold, 281.1 / 290.9 mV, missed), 1.44 (ff_hot, 418.6 / 424.6 mV); osc_cm pm_deg =
65.8 (tt), 76.8 (ss_cold), 62.4 (ff_hot). Local decks on the way: ss_cold start 5.82 us with the
precharge alone.

**Open: osc_hold at ss_cold.** With the sink made 3 % low at 2 uA, the trim has to reach ~8.5 % of
I_chg at ss_cold and its range ends near 8.2 % there (trim 99 nA of 1.21 uA, the integrator at its
rail, common mode +40 mV before the sensing fix): the loop saturates and the amplitude creeps. Tried
in local decks and not kept: the integral path's range doubled (MTLP 0.42/6) with or without CI
doubled: drift 6.6 % and 13.5 % at ss_cold (slower settling), PM 57.6 deg at tt; the proportional
tail raised (MTLI 0.42/8): 3.51 %; MSF at 7.45 or 7.35 um instead of 7.55: the range runs out at the
other end (ss_cold 5 uA, CM 1.12 V at 7.35). The range is spent by the sink mirror's level
dependence (osc-capsel-plate.md, Open); removing it is the fix.

Headroom for a cascode of the usual kind (a second diode stacked on MSD): at ss_cold the sink diode
sits at 0.72 V (2 uA) and 0.79 V (5 uA) while ISNK is 0.71 / 0.68 V at mid-ramp and, estimated as VL less
the switch's drop there, ~0.55 V at the ramp's bottom (osc_cm bench op, `ngspice -b` of its run deck with op at 0.1, 2 and 5 uA); it does not
fit. A VDS-matching pair that does: MSDC and MSKC (nfet_01v8_lvt 8/1, gates at ITRIM) on top of MSD
and MSK, so sd1 = sk1 = ITRIM - VGS(MSDC), 0.13 .. 0.20 V at ss_cold. At 2 uA and ss_cold the two VDS
were already near equal (op: ITRIM 0.718 V, ISNK 0.710 V at mid-ramp), so the pair alone is not
expected to free the trim there (not run with MSF 7.55); it removes the level dependence so that MSF
can be raised. Runs with the pair (schematic, `signoff sim
signoff/bident_sine.toml BENCH --corner C --out build/osc2_BENCH_C`):
- MSF 7.75: osc_hold ss_cold drift_pct = 2.44 (319.8 / 327.6 mV, missed; integrator off its rail,
  trim 5.6 % of I_chg, still settling from 10 to 40 us); osc_span ff_hot f_low 95.43, f_high 3099.1.
- MSF 7.85: osc_hold ss_cold 0.37 (327.0 / 328.2 mV); osc_span ff_hot f_low not measured (unequal
  TONE periods at 0.1 uA: the sink above the source with the trim at its floor), f_high 3262.2.
  Not kept.
- MSF 7.8, all benches at the three corners (tt / ss_cold / ff_hot): osc_hold drift_pct -0.72 /
  1.34 / 0.02 (amplitudes 381.6 / 378.8, 323.9 / 328.2, 427.4 / 427.5 mV); osc_cm pm_deg 74.5 / 77.8 /
  72.1; vi_loop 81.97 / 79.13 / 84.34; osc_span tt f_low 65.70, f_high 2466.4; ff_hot 98.87 / 3172.8;
  ss_cold not measured: at 5 uA the 13th TONE rise comes at ~8.35 us, after the bench's 8 us window
  (rises at 1.55, 2.12 .. 7.78 us, period 0.565 us, ~1.77 MHz against 1895.9 kHz before; a local run
  of the signoff deck at 5 uA with rise times measured: ISNK's minimum 0.61 V, sk1 0.199 V, so the
  cascode had headroom); osc_start 3.62 / 5.07 (missed, row at most 5) / 2.76 us. Not kept: the tree
  holds vi_conv as before.
Still open: with the pair and MSF 7.8 osc_hold holds at every corner, but at ss_cold start_us
rises past 5 us and the 5 uA tone falls to ~1.77 MHz, so 13 rises no longer fit osc_span's 8 us.
Not yet measured which causes it; the likely ones are the trim's state at release with the stronger
MSF (start) and a swing no longer shortened by a high common mode (f_high). Next: osc_start at
ss_cold with the common mode and ctl - fr saved from release, MSF 7.8 against 7.55.

**After D3 (vi_conv's amplifier 2 no longer railed, osc-vi-headroom.md).** At ss_cold the ramp
current was 14 % low while node B sat above VL; with B at VL, osc_hold reads (schematic, `signoff sim
signoff/bident_sine.toml osc_hold --corner C --out build/h_osc2/osc_hold_C`, uncommitted tree at
2026-12-23, step 2 ns, chgtol 1e-16 C) drift_pct tt 0.93, ss_cold 0.57, ff_hot 0.69 (row met at the
three corners; earlier runs of the same circuit without the trim probes: 0.65 / 0.90 / 0.57, so the
figure moves ~0.3 % with the solver's path). osc_hold now also prints where osc_cm's trim sits at
200 us with the sink 3 % low, in % of the source current, against the top of its range (ITP + ITI):

| corner | trim_pct | trim_top_pct | room |
|---|---|---|---|
| tt | 7.81 | 9.70 | 1.9 |
| ss_cold | 8.41 | 8.36 | none: at the top |
| ff_hot | 7.43 | 11.20 | 3.8 |

So the trim needs ~4.4 .. 5.4 % for the sink's own error and 3 % for the bench's, and the range's top
falls with the corner (the tails are narrow 0.42 um devices mirrored from the 4/8 sink diode). At
ss_cold the loop holds the 3 % error at the very end of its range: the row is met there, but with no
room for mismatch. Next step (not run with the new vi_conv): the VDS-matched sink pair above with MSF
raised, which centres the trim at every I_TUN, or a wider ITI tail that lifts the top at ss_cold.

**Mismatch (D5), not met.** `signoff sim -j 1 signoff/bident_sine.toml osc_hold --corner tt --samples 10
--out build/h_osc2/osc_hold_tt_s10` (schematic, uncommitted tree at 2026-12-23; 1411 s of CPU for the
11 runs): nominal drift 0.93 %; the samples 1.93, -100 (sample 2), -0.06, 0.97, 0.81, 0.10, 0.81,
0.77, 1.21, 0.77 %. Sample 2's oscillator stops before 200 us (amplitude 0.2 uV at 200 us, 223 mV
at 10 us): its trim needs 10.0 % against a top of 9.53 %, the common mode walks into a threshold.
Sample 1 holds at 1.93 % with its trim on the top (10.34 against 9.73). trim_pct over the samples
5.08 .. 10.34 % (sigma 1.74 %), the top 9.53 .. 9.94 % (sigma 0.13 %).
Range the trim needs at tt: the sink's own error ~4.8 % of I_chg (7.8 % less the bench's 3 %), the
bench's +-3 %, and +-3 sigma of mismatch, +-5.2 %: about -3.4 .. +13 % of I_chg, where it has
0 .. 9.7 % (ss_cold: 0 .. 8.4 %; ff_hot 0 .. 11.2 %). Both ends are short: the top by ~3.3 %, and at
0.1 uA and ff_hot the floor already (osc-cm-ff-hot-floor.md). A range centred on the sink's error
needs the level dependence removed first (the VDS-matched pair) and then the tails (ITP, ITI) about
1.7 x wider, with osc_cm's loop re-measured; not done.

**D5, later.** The VDS-matched pair is in the tree with a wider proportional range (ITP ~17 % of
I_chg) and MSF 7.39: osc_hold and its samples are in osc-cm-ff-hot-floor.md ("Fix").
