# layout: the drawn biquad 2 brought back the second harmonic

- **What failed:** chain_1m at tt (nominal sample) with the extracted biquad 2 in the filter
  (scratch copy with biquad2 listed in signoff/bident_sine.toml and filter.spice's xb2 on it)
  read HD2 = -55.6 dBc and THD = -50.42 dBc, against HD2 = -101.0 and THD = -51.62 with the
  schematic biquad 2 in the same copy: the layout made the two sides unequal.
- **Cause:** the wiring loaded P and N differently, by up to 24 fF on one net: the capacitor
  array's P1 columns sat at both array edges beside the VSS dummies (bank 1's bottom plate: P
  208 fF, N 184 fF to AC ground); buses and tracks were stacked in orders where a P net's
  neighbour was a long supply track and its N net's a short one (the OTAs' INP track beside the
  full-width VSS track, INN beside a VDD track a third as long: 25.7 against 18.9 fF an OTA);
  the OTA's inner pairs (E1/E2, S1/S2) had different neighbours; each unit's bottom-plate
  contact strip (drawn on the unit's right) faced the next column's top plate, more often for
  b1p-OUTN than for b1n-OUTP.
- **Fix:** node and bank buses in mirror order (N2P N1P N1N N2N, B2P B1P B1N B2N), each column's
  exits crossing every bus of their kind; channel tracks nested as a mirror image about a net of
  neither side, with the supply and bias tracks beside them run over the row's whole width;
  spines in mirror order about VBT (VDD N2P N1P VBT N1N N2N VSS); the column order chosen by
  search among all common-centroid orders for the most alike P and N neighbours
  (P1 N2 N1 N1 P2 P1 N1 P2 P1 P1 N2 N1: one unmatched strip-to-plate face besides the two array
  edges). Remaining difference to AC ground: OUTP 180.9 against OUTN 174.9 fF, N2P/N2N 0.5 fF,
  bank bottoms 2.6 fF. chain_1m at tt: HD2 = -66.5 dBc, HD3 = -51.98, THD = -51.73 dBc
  (schematic biquad 2: -101.0, -51.74, -51.62).
- **Runs:** `signoff extract signoff/biquad.toml` and a per-pair sum of its capacitors (each net
  against its P-N mirror, supplies and bias lines taken as one AC ground); `signoff sim
  signoff/bident_sine.toml chain_1m --corner tt --samples 0` in the scratch copy; uncommitted
  tree at 2026-12-23.
