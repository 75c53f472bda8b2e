# layout: biquad 2 drawn with the schematic's MIM sizes sat 23 % low in f0

- **What failed:** with C1 and C2 drawn as the schematic's areas (4 and 2 units of 15 x 15 um =
  900 and 450 um2, banks 36 and 18 units), the extracted biquad 2 peaked at 762 kHz against
  1001.5 kHz for the schematic biquad (c1w = 30), Q 1.28 against 1.30 (scratch AC bench, I_TUN
  2 uA, code 27, tt). In the filter that is a biquad tuned 0.77 x away from the other two.
- **Cause:** the drawn nodes carry about 0.6 pF (node 1) and 0.3 pF (node 2) a side more than the
  schematic counts. (1) With CAPSEL = 0 each bank's bottom plate floats: its capacitance to the
  substrate and to the other side (0.27 pF for bank 1, 0.18 pF for bank 2) is in series with the
  16 pF bank and adds almost fully to the node; the schematic has only the switch's junction
  there. (2) Wiring between P and N and to VSS (0.1 .. 0.25 pF). (3) Magic's sky130A extraction
  adds the m4-over-m3 overlap of every MIM (0.084 fF/um2) beside the MIM device, although the
  capm plate, tied to m4, lies between them: about 4.5 % of each MIM (20.6 fF beside the 461 fF
  of a lone 15 x 15 um unit), which the silicon does not have.
- **Fix:** a smaller unit, 12.6 x 12.6 um (C1 4 units = 1.31 pF of MIM, C2 2 units = 0.65 pF,
  C1/C2 = 2), banks 52 and 26 units so that they stay about x10 of each node's total, and less
  P-to-N wiring. Extracted: f0 1001.5 kHz, Q 1.317 against the schematic's 1001.5 kHz and 1.297
  at tt. Tried on the way, as the wiring changed: 12.6 um (956.6 kHz), 12.15 um (1010.2),
  12.2 um (1004.0), 12.5 um (992.0, then 1013.8 once P and N met less).
- **Open:** (a) about a third of each drawn node is now wiring and bank bottom plate, which the
  extraction holds fixed while the MIM moves +-11.5 % with the corners: the extracted f0 against
  the schematic's is +5.0 % at ss_cold (890.9 / 848.2 kHz) and -6.1 % at ff_hot (972.6 /
  1035.8). The same holds for the silicon (wiring does not track the MIM), so the filter's
  tracking budget (eq. 5) meets it once biquads 1 and 3 are drawn too. (b) The schematic biquad
  (spice/biquad.spice) has no bank bottom-plate capacitance; its figures at CAPSEL = 0 are those
  of a filter with 0.2 .. 0.3 pF less on each node than a drawn one. (c) The MIM double count of
  (3) is in every extracted figure of this cell.
- **Runs:** scratch AC bench (build/h_layout, a configuration including signoff/biquad.toml)
  with `signoff sim ... --corner C` for the extracted cell, and the same deck in ngspice with the
  schematic biquad; the lone unit's extraction in Magic (`extract all; ext2spice`). Uncommitted
  tree at 2026-12-23.
