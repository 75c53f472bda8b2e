# layout: the first capacitor array coupled P to N and loaded the banks' bottom plates

- **What failed:** the first drawn biquad 2 (8 x 15 MIM units of 15 x 15 um, P and N columns
  interleaved, every row crossed by four m5 tracks for the top plates and five m2 tracks under
  the plates for the bottom plates) passed DRC, LVS and `biquad_cmfb_pm` (62.3 / 68.7 / 63.0 deg
  at tt / ss_cold / ff_hot, extracted), but its extraction put 0.52 pF between OUTP and OUTN,
  0.35 pF between N2P and N2N, 0.2 .. 0.4 pF between node 1 and node 2, and 1.7 pF on each bank-1
  bottom plate (0.4 pF of it to VSS, 0.26 pF to the other side's bank).
- **Cause:** the m5 top-plate tracks ran beside each other (1.8 um apart) and over the other
  nets' plates along every row, 15 rows long, and the m2 tracks ran under every bottom plate. A
  P-to-N capacitance counts twice in the differential node, and with CAPSEL = 0 a bank's bottom
  plate floats, so whatever it sees besides its own top plate adds, in series with the 16 pF
  bank, almost fully to C1.
- **Fix:** one top net a column (12 columns: P1 N1 N2 P2 N1 P1 P1 N1 P2 N2 N1 P1, every group
  centred on the middle), the column's top plates joined on m4 and its bank's bottom plates on m3,
  so that no wire runs over or under another net's plate; each column leaves at the bottom edge
  on one m4 and one m3 strip to m5 (nodes) and m2 (banks) buses below the array. OUTP-OUTN fell
  to 81 fF and bank 1's bottom plate to 0.27 pF besides its own top plate (0.20 pF of it to VSS,
  the plate's own area and edge over the substrate).
- **Runs:** `signoff extract signoff/biquad.toml` and `signoff run signoff/biquad.toml` on the
  uncommitted tree at 2026-12-23, before and after; capacitances summed per net pair from
  build/extracted/biquad2.spice.
