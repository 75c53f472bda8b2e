# osc: no common-mode phase margin at ff_hot, 0.1 uA (trim on its floor)

**Symptom.** `signoff sim signoff/bident_sine.toml osc_cm --corner ff_hot` (schematic, uncommitted
tree at 2026-12-23) prints no pm_deg: at I_TUN = 0.1 uA the loop has no unity-gain crossing
(operating point: common mode 0.929 V against VH/VL's middle, 1.013 V; ctl - fr -0.15 V); at 5 uA
64.4 deg. tt 65.5 deg, ss_cold 75.9 deg. The same deck with vi_conv as it was before the D3 change
(osc-vi-headroom.md) gives the same (CM 0.937 V, no crossing at 0.1 uA): it came with the oscillator's
own threshold string (osc-shared-ladder.md), which put VL at 0.844 V at ff_hot (0.792 V before).

**Cause.** The pending row osc_cm_range: before trim the sink already exceeds the source at 0.1 uA and
ff_hot (the sink mirror MSK/MSD copies ~3 % more at 0.1 uA, weak inversion at a larger VDS, and
hot junctions add to it), so osc_cm's trim sits on its floor, the loop has no gain left and the
common mode sits 84 mV low. At 2 uA and ss_cold, with osc_hold's 3 % sink error, the same trim sits at
its top (osc-ss-cold-start.md, "After D3"): one MSF size cannot serve both ends.

**Tried, not kept** (osc_cm's deck at each corner with vi_conv patched in the netlist copy):
the VDS-matched sink pair of osc-ss-cold-start.md (MSDC, MSKC nfet_01v8_lvt 8/1, gates at ITRIM):
- MSF 7.8: ff_hot 0.1 uA CM 0.833 V, no crossing (worse).
- MSF 7.55: ff_hot 62.7 deg (CM 0.996 V at 0.1 uA); ss_cold crossovers at 10.3 kHz (78.8 deg) and
  231 kHz (72.8 deg), but the bench prints no margin: with the trim now off its rail the integrator
  is live, the loop is of type 2 and its phase at the sweep's first point (100 Hz) is -143 deg, which
  the shared phase-margin lines read as an inverted loop (their check: |phase at the first point|
  <= 90 deg). In the present design the integrator sits on a rail at ss_cold, 0.1 uA (ctl - fr
  -0.66 V), which is why the check passes there.
- MSF 7.3: ff_hot 73.4 deg; ss_cold no margin (as above).
Not carried on: the pair changes every oscillator figure (osc_hold, osc_start, osc_span, osc_reg) and
the phase-margin lines are shared with vi_loop and tests/test_osc_pm.py.

**Next.** The pair with MSF 7.55, and osc_cm's sweep judged for a type-2 loop (start the check
where the integrator's zero has acted, or test the sign of the loop gain's real part at DC), then
every oscillator bench at the three corners.

**Fix** (schematic, uncommitted tree at 2026-12-23; runs `signoff sim signoff/bident_sine.toml BENCH
--corner C --out build/h_osc3/...`, one nominal sample unless stated).
1. `xschem/vi_conv.sch`: the VDS-matched sink pair MSDC, MSKC (nfet_01v8_lvt 8/1, gates at ITRIM) on
   MSD and MSK. With it the sink's own shortfall before trim is one figure at every corner: with MSF
   7.55 osc_hold's trim read 8.27 / 8.27 / 8.09 % (tt / ss_cold / ff_hot; bench's 3 % included), so
   ~5.2 % of its own, where before it moved with the ramp's level and the corner.
2. `benches/osc_cm.sp`, `benches/vi_loop.sp` (shared lines) and `tests/test_osc_pm.py`: the phase
   margin reads a live type-2 loop. The sign test at the first point compares the phase with the one
   the magnitude's slope implies there (Bode: -90 deg per -20 dB/dec: ~0 deg for type 0, ~-180 deg
   for type 2), so an inverted loop of either type still fails; the phase is taken in the turn that
   puts its first point within 180 deg of that, and the margin is the least 180 + phase over every
   unity-gain crossing (osc_cm at ss_cold had two). The test deck gains a type-2 loop with its zero
   (78.58 deg, read 78.58), that loop inverted (must fail), and a loop with three crossings whose
   last is the worst (closed form -29.95 deg, read -29.81 at 100 points a decade).
   With the pair and MSF 7.55: osc_cm pm_deg 63.7 / 72.8 / 62.7 (ff_hot 0.1 uA: CM 0.996 V, the
   integrator live); osc_hold drift_pct 0.64 / 2.94 / 1.30: at ss_cold the trim needs 8.27 % against a
   top of 8.64 %, so the row was lost there.
3. The range. osc_cm's trim is ITP/2 + MIA's share of ITI with no static CM error; past ITI (3 % of
   I_chg) the proportional pair holds the rest with a CM error. Two ways were run:
   - A wide integral range (not kept): ITI ~12 % of I_chg (MTLP1/2 1/6.5), C_I 49 x 49 um to keep
     the integral zero (with C_I 22 x 22 and MSF 7.2: osc_cm 41.1 / 44.3 / 41.1 deg). MSF 7.2:
     osc_cm 63.5 / 66.0 / 63.9 deg, osc_hold 3.43 / 3.65 / 0.22 % (trim 12.7 / 12.9 / 12.5 %: MIA
     at the top of ITI; a local copy of the ss_cold run deck printing CM, ctl - fr and trim from 3 to
     98 us: ctl - fr still climbing to 77 mV at 98 us, CM error -17.5 mV). MSF 7.46: osc_cm 65.9 /
     67.5 / 57.8 deg, osc_hold -0.03 / -1.05 / 1.33 %, but over `--samples 10` at tt
     (build/h_osc3/osc_hold_tt_s10) drift_pct -3.24 .. 4.97 % (sigma 2.1; samples 2, 3, 7 out:
     4.97, -3.24, 2.26 %), trim 6.89 .. 12.78 %: a trim far from the integrator's reset point is
     reached by slow integration, still moving at 10 us.
   - A wide proportional range (the tree): ITP ~17 % of I_chg (MTLI 1/10, from 0.42/10.5), with
     osc_cm's preamp gain lowered in proportion (MGA/MGB 0.42/8 in moderate inversion, gain ~2.5 at
     the same 0.23 V drop on RGA/RGB) and C_I 14 x 14 um (from 22 x 22) for the same integral gain;
     ITI back to 0.42/12 x 2. The loop gain is as before, the range ~0 .. 20 % of I_chg, and a trim
     off ITI's middle costs a few mV of static CM error, reached at the proportional path's speed.
     MSF 7.39 puts osc_hold's need on the middle. Lowering the preamp's gain by its load instead
     (RGA/RGB 0.35/400) lifted ga/gb, and with them the integrator OTA's output floor above fr: at
     ff_hot, 0.1 uA the integrator sat high and the CM 50 mV low (CM 0.948 V; osc_cm 72.9 deg), not
     kept.
   Figures of the tree: osc_cm pm_deg 74.0 / 75.1 / 72.5 deg (worst at 5 uA; no bench error: the
   integrator rests on its low side, CM 9 / 5 / 20 mV under the thresholds' middle); osc_hold
   drift_pct -0.14 / -0.26 / 0.19 % (trim 10.29 / 10.19 / 10.11 % of tops 19.9 / 18.1 / 21.7 %).
   Over `--samples 10` at tt (`signoff sim -j 3 signoff/bident_sine.toml osc_hold --corner tt
   --samples 10 --out build/h_osc3/osc_hold_f_tt_s10`): drift_pct -0.84 .. 1.00 % (sigma 0.62;
   samples 1 .. 10: -0.84, 0.45, -0.44, -0.09, 1.00, 0.53, 0.85, 0.97, 0.59, 0.03; nominal -0.14),
   trim 7.80 .. 13.64 % (sigma 1.84), top 19.84 .. 20.26 %: every sample inside +-2 % (D5 at tt).
   The other oscillator rows with the tree (tt / ss_cold / ff_hot): vi_pm 81.7 / 76.9 / 83.9 deg,
   vi_a1_rail 369.7 / 211.9 / 402.6 mV, vi_a2_rail 509.6 / 494.9 / 427.6 mV; osc_span f_low 64.65 /
   54.57 / 95.68 kHz, f_high 2519.8 / 1849.8 / 3319.9 kHz; osc_start 3.58 / 4.36 / 2.73 us;
   bias_start 0.15 / 0.35 / 0.05 us; osc_reg irregular_periods 0 / 0 / 22 (worst -1.88 / -2.38 %;
   ff_hot: 22 runt periods at 0.4 uA, worst -93 %, the simulator's latch bursts of
   osc-latch-timestep.md, 3 there before this change; 2 uA clean). osc_2m at ss_cold 1849.8 kHz (a
   row at tt only).
