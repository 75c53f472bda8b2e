# layout: the CMFB loop's margin fell with the drawn gate line and the smaller MIM

- **What failed:** `biquad_cmfb_pm` on the extracted biquad 2 fell to 56.2 deg at tt (56.15 at
  ff_hot) after the array was redrawn (docs/notes/layout-biquad2-array.md), against 64.5 deg for
  the same bench on the schematic; after the MIM units were made smaller to restore f0
  (docs/notes/layout-biquad2-node-capacitance.md) it read 53.4 deg at tt and ff_hot: the row failed.
- **Cause:** the loop's second pole is the CMFB diode's gate line (CMOn/CMGn: the diode and the
  sinks of every OTA on the node). The schematic carries 5 fF of wire on it; the first layout
  put 110 fF on node 1's line (CMG1 110 fF, CMO1 71 fF with the loop closed) through long port
  tracks: the sinks sat mid-row in each OTA, the CMFB cells were left-aligned 120 um from the
  spines, and the gate line's spine ran beside others. Removing only those capacitances from the
  extracted netlist gave 64.3 deg (scratch copy of the tt run). The second part is the node: the
  MIM of C1 had to shrink from 1.84 to 1.29 pF a side to keep f0, and the common-mode loop sees
  less capacitance (the schematic with the smaller units reads 57.2 deg at tt).
- **Fix:** sinks (MN1, MN2) at the right end of each OTA row and VCMFB on the channel's first
  track; the CMFB cell's diode and VCM halves at its right end; row cells right-aligned on the
  spines; the gate-line spines first; bars only as long as their contacts; P and N tracks,
  spines and array columns arranged so that P meets N as little as possible (OUTP-OUTN 59 ->
  29 fF, so more of the node is MIM and seen by the common mode); MIM unit 12.6 um. Node 1's line
  now carries 46 fF (CMG1 33.9, CMO1 12.7). `biquad_cmfb_pm` = 56.69 / 64.66 / 56.83 deg
  (tt / ss_cold / ff_hot): met, with 1.7 deg.
- **What is left** (tt, scratch copies of an extracted netlist of the same design with the
  12.5 um unit, which read 55.5 deg): without any parasitic capacitance 54.9 deg; with only the
  four nodes' and banks' 60.5; without the gate lines' 59.6. So the wiring on the gate line costs
  about 4 deg, and the devices as drawn (fingers) about 2 deg against the schematic with the same
  MIM (57.2 deg). More margin has to come from the CMFB cell or the sinks (a faster diode node),
  which are xschem/cmfb.sch's and xschem/ota.sch's, not the layout's.
- **Runs:** `signoff sim signoff/biquad.toml biquad_cmfb --corner C` (extracted; `--schematic`
  for the schematic), uncommitted tree at 2026-12-23; the scratch decks are copies of that run's
  deck with capacitor lines removed from its netlist.
