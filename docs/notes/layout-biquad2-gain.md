# layout: the drawn biquad 2 has more gain and Q at f0 than its schematic

- **What was seen:** with f0 matched at tt (1001.5 kHz both), the extracted biquad 2 reads
  -0.58 dB at f0 and Q = 1.317, the schematic biquad -0.96 dB and 1.297 (ss_cold -1.19 / -1.59
  dB, ff_hot -0.47 / -0.73 dB; scratch AC bench, I_TUN 2 uA, code 27). In the filter, chain_1m at
  tt read amp_mv = 118.0 with the drawn biquad 2 against 112.9 with its schematic (scratch copy,
  nominal sample). The README's run D had amp_1m = 129.9 mV at ff_hot against the 130 mV
  ceiling, so a filter of drawn biquads would miss amp_1m there.
- **Cause:** not the wiring: the extracted netlist with every parasitic capacitor removed reads
  -0.51 dB and Q = 1.350 (at its own, higher f0), and the schematic with each wide device written
  as its drawn fingers (m copies of the finger width: MP1..MP4 10 x 10/0.5, MPC3/4 2 x 10/0.5,
  M1/M2 4 x 4/0.5, the tails 2 x 4/2 and 2 x 8/2, the CMFB devices 2 x 4) reads -0.43 dB and
  Q = 1.362 at the same f0. The leaves draw these as one device of the full width (W = 100 nf = 1);
  the kit's models bin a 10 um finger apart from a 100 um device, and the OTA's output
  conductance and its excess phase differ between the two. Writing nf = 10 alone (W = 100) gives
  -0.79 dB: the bin follows the instance's W.
- **What is needed:** the leaves (xschem/ota.sch, cmfb.sch) should give their devices as they are
  drawn (fingers as separate devices or m copies of the finger's W), so that the schematic
  figures predict the layout's; not done here (not the layout's files). The amplitude window
  (design review D2) has to hold the drawn gain.
- **Runs:** the scratch AC bench and decks in build/h_layout (the extracted netlist from
  `signoff extract signoff/biquad.toml`, capacitor lines removed; spice/biquad2.spice with the
  devices rewritten), ngspice at tt; uncommitted tree at 2026-12-23.
