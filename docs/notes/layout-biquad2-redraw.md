# layout: biquad 2 redrawn for the second current plan lost the CMFB margin on its gate line

- **What failed:** the first drawing of the new sizes (xschem/ota.sch, cmfb.sch at 6037507: sinks
  2/1 under 16/0.5 cascodes, the CMFB diode 0.5/1), laid out as the first plan's drawing was
  (sinks at the right end of each OTA row, VCMFB on a channel track, node 1's gate line on a
  spine across the three node-1 OTA rows), passed DRC and LVS but read `biquad_cmfb_pm` 50.20 /
  55.38 / 51.48 deg (tt / ss_cold / ff_hot, extracted; limit 55). Node 1 at I_TUN = 5 uA is the
  worst loop at every corner.
- **Cause:** the gate line's wiring, 46 fF on node 1 (CMG1 33.8, CMO1 12.2), the same as in the
  first plan's drawing, is now the larger part of the line: the diode carries the same current at
  the same W/L as before (0.5/1 against 1/2), so its conductance is about unchanged, while the
  devices' own capacitance on the line fell by more than half (each sink 2 um2 of gate against 4,
  the diode 0.5 against 2), and the line's pole is the loop's second. The extracted netlist with
  only the lines' capacitors removed (CMG1, CMO1, CMG2, CMO2 and the CMFB cells' tail nodes) read
  58.7 deg at tt; with every capacitor removed 52.8 (the nodes' wiring adds margin: a larger node
  lowers the crossover). Near the solution, each fF on CMG1 cost 0.22 deg and each fF on CMO1
  0.18 deg at tt (scratch copies of the tt deck with one net's capacitors removed).
- **The schematic itself:** spice/biquad2.spice on the same bench (`--schematic`, no wiring)
  reads 54.52 / 62.34 / 54.89 deg: under the row's 55 at tt and ff_hot. It is the reference and
  is not changed here; the drawing meets the row because its nodes carry wiring that the
  schematic leaves out (the first drawing with every capacitor removed read 52.8 at tt). More than ~58 deg at tt is out of the layout's reach (the first drawing
  with no wire on the lines read 58.7); more margin has to come from xschem/cmfb.sch and ota.sch.
- **Fix (in the drawing),** node 1's line and `biquad_cmfb_pm` after each step:
  1. The sinks' gate line leaves each OTA on one m2 bar over the sinks' gates instead of m3 stubs
     and a channel track (rowcell's `low`); the CMFB cell's sense devices B and D take VCMFB on
     their middle diffusion: CMG1 18.0, CMO1 10.1 fF; 52.89 deg at tt.
  2. No bottom gate contact on the sinks; an empty track between VCMFB and ICP in the CMFB cell;
     the CMO spines next to the rows: CMG1 17.3, CMO1 8.6 fF; 53.28 deg at tt.
  3. The sinks, their cascodes and each OTA's VNC source and diode (MTV, MNV, MNC1/2, MN1/2) moved
     from the OTA rows to one sink row a node beside the node's CMFB cell (node 1: the groups of
     gm1, gm2, gm3; node 2: gm4's), each OTA keeping its own VNC as in the schematic. Node 1's
     line no longer runs across three OTA rows: CMG1 8.9 fF; 54.75 / 58.48 / 56.02 deg.
  4. The cascodes in the sinks' order (every F track six slots long), the sinks 0.5 um apart:
     CMG1 8.4 fF; 54.76 / 58.42 / 56.03 deg.
  5. The sinks' sources and rings on an m2 rail instead of stubs: CMG1 7.5 fF; 54.93 deg at tt.
  6. The CMFB cell's VCMFB without stubs or a track: B's and D's source bars joined on one m2
     bar that comes up into the diode's drain, the diode's gate bar out to the edge as the port
     (rowcell's `own`): CMO1 5.7 fF; 55.46 / 59.07 / 56.71 deg once the rail was mended (below).
  7. The sinks' gate contacts below their diffusion, their rings on an m2 rail along their tops
     that meets their source stubs: no stub crosses the gate bar. CMG1 7.3 fF (13.0 fF on the
     line); 55.57 / 59.18 / 56.82 deg, met with 0.57 deg at tt.
- **Caught on the way:** the rail of step 5 ran along the sinks' bottoms and was to hang on one
  stub, the first sink's ring's; that stub was never drawn (the first sink's source reached the
  rail before its ring, so the ring took the rail's path too) and the rail met VSS only through
  the taps and the substrate. Magic's DRC and netgen's match passed; signoff's LVS failed it (two
  devices reaching the rest of their net only through the well or substrate). Mended by giving
  the stub to the first ring drawn (run r5), then replaced by the rail of step 7, which meets
  every sink's source stub.
- **Runs:** `signoff run signoff/biquad.toml --out /work/runs-layout/biquad_r1` (first drawing),
  `... -j 2 --out .../biquad_r2` (after 3), `_r3` (after 4), `_r4` (after 6, the rail met VSS
  through the substrate only), `_r5` (the rail mended, SIGNOFF PASS), `_r6` (after 7, SIGNOFF
  PASS) `_r7` and `_r8` (the committed script; the same figures); `signoff sim signoff/biquad.toml biquad_cmfb --corner C -j 1` for steps 1, 2 and 5, and
  with `--schematic` at each corner for the schematic's figures; the
  capacitances summed per net from each run's extracted netlist; the scratch decks are copies of
  run r1's and r2's tt deck with one net's capacitor lines removed. Worktree of 2026-12-24, on
  6037507.

**R_S retuned after the redraw.** The chain with biquad 2 extracted placed the reference codes
~8 higher than the schematic runs had (biquad2.spice has no wiring, so its f0 sits ~1.34 x above
biquads 1 and 3 in `--schematic` runs), so R_S went from 0.69/280 to 0.69/260 (RS_L; extracted
l = 259.97). `signoff run signoff/biquad.toml -j 2` on the tree of 42a9d44: SIGNOFF PASS, DRC zero,
LVS matched, biquad_cmfb_pm 55.59 / 59.20 / 56.83 deg (tt / ss_cold / ff_hot).
