# filter: input tails out of saturation (ota_in at the triangle trough; inner OTAs at ss_cold)

- **What failed:** `ota_in_tri` at tt (the real oscillator at I_TUN 2 uA) printed
  `tail_margin_mv = -1.5`: at the trough of the triangle (0.4 VDD) the tails of ota_in left
  saturation (design review R13). Later, `ota_lin` at ss_cold printed `hd3_dbc = -48.1` for the
  inner OTA (budget -58 dBc): at 1.62 V and -40 C its tails, VBN units of W/L = 2/2, had ~75 mV of
  margin at rest and none at the input's trough.
- **Cause:** the bias NMOS unit (W/L = 2/2 at 5 uA) runs at ~0.2 V of overdrive, so its VDS(sat) is
  ~0.2 V; the input pair's sources sit only one VGS below the input (0.45 .. 0.55 V).
- **Fix:** the input pair went to W/L = 16/0.5 lvt (same gate area, lower VGS: margin +24 mV); ota_in
  takes a 5 uA unit from VBP into its own nfet_01v8 W/L = 8/2 diode (VBT), and every OTA tail is
  an 8/2 mirror of it: the same 5 uA at half the overdrive. VBT is one line for all twelve OTAs
  (ota_in's port VBT), so the filter spends one extra 5 uA, not twelve.
- **After:** ota_in tail margin 118 .. 123 mV at tt and 235 mV at ff_hot with the real oscillator; 78 mV at
  ss_cold with a PWL triangle (the oscillator's own operating point does not converge at ss_cold
  yet, so ota_in_tri could not run there). Inner OTA: `hd3_dbc` -58.9 at ss_cold, -61.5 at tt.
- **Runs:** `signoff sim build/dev/filter.toml ota_in_tri --corner tt|ff_hot`, `ota_lin --corner
  tt|ss_cold|ff_hot`; the PWL variant is a scratch copy of ota_in_tri (oscillator replaced by
  0.4 .. 0.6 VDD ramps at 1 MHz behind 100 kohm and 2 pF).

## Again at ss_cold, once the triangle's height stopped following VDD

**What failed.** With the oscillator's thresholds made as V_A +- I_B R_U (the height no longer
0.2 VDD, design review D2), the trough VL at ss_cold fell from 0.648 V to about 0.63 V and
ota_in_tri read tail_margin_mv -16.4 at ss_cold (`signoff sim ... ota_in_tri --corner ss_cold`,
schematic, tree of 2026-12-23).

**Fix.** The input tails get their own line: a second 5 uA PMOS unit into a 32/2 diode (VBTI),
the tails 32/2 on it (VDS(sat) ~ 0.06 V), and the input pair 24/0.5 instead of 16/0.5 (VGS about
20 mV lower). The shared VBT line for the other eleven OTAs is unchanged. Cost 5 uA, and the
oscillator sees ~25 fF a side instead of ~17 (ota_in_tri cin_ff).

**Runs** (ota_in_tri, schematic, same tree): pair 40/0.5 alone 5.7 mV at ss_cold; tails 16/2 on
their own diode alone 0.1 mV; tails 32/2 and pair 24/0.5: tail_margin_mv 22.3 / 173.2 / 325.9
(ss_cold / tt / ff_hot) and 42.0 at the crossing x_ss_cold_lv; pair margin 381 mV or more.
