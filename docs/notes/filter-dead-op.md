# filter: the "dead DC state" at 0.17 uA was an unsettled power-up (D18)

**Symptom.** model_search at ss_cold, sample 8 (`.option seed=8`), I_TUN 0.17 uA, code 0: the AC
deck (benches/chain.py `ac_deck`) gave a peak of -264 dB; with `.option gminsteps=5` the same deck
gave another dead figure. The other codes, seeds and currents gave the working filter (about -12 dB
at the peak). A run from a supply ramp reached the working state on seeds 1 .. 8.

**What holds it: nothing.** It is no DC state. Reproduced in a scratch deck (chain.ac_deck at
ss_cold, seed 8, 0.17 uA, code 0; schematic, biquad 2 extracted): Newton, dynamic and true gmin
stepping and source stepping all fail, and ngspice falls back on its transient op, a transient from
every node at 0 V with the supply on, whose last point it keeps, by default after 10 us. That point
is 10 us into the filter's power-up:

| | snapshot (10 us) | settled |
|---|---|---|
| dac6 VN (the unit array's gate line) | 0.372 V | 0.485 V |
| dac6 output cascode XMNCAS, VGS / current | 0.352 V / 0.9 pA | 132 nA |
| ICP | 1.273 V (MPC 93 pA) | 1.012 V (132 nA) |
| an OTA's output tail T3 / a CMFB tail | 85 pA / 45 pA | I_C, I_C/2 |
| biquad 1 node 1, biquad 2 node 1, OUTP / OUTN | 0.257, 0.124, 0.089 / 0.070 V | 0.84, 0.78, 0.815 / 0.787 V |
| CMFB lines K1N1 .. K3N2 | 0.36 .. 0.43 V | 0.61 V |
| i(VDD_FILT) | 31.6 uA | 134.5 uA |
| AC peak, OUTP - OUTN | -265 dB | -12.86 dB |

The snapshot breaks Kirchhoff's law where the power-up is still moving: XMPCP drives 160 nA into VN
while its 75 diode units carry 75 x 50 pA = 3.8 nA; the rest charges the array's ~200 gates. dac6's
output cascode is off, so I_C is absent, every OTA's output tail and every CMFB tail is unbiased,
the input pairs sit below threshold on nodes near 0 V and the translinear loops carry no current.
Newton started from the snapshot itself (every node given as `.nodeset`) converges, by true gmin
stepping, to the working state; so do starts with the filter's nodes high, with the CMFB lines at
0 V and with ICP at VDD. Starts with the filter's nodes low or the CMFB lines at 1 V fail every path
and return the same snapshot. A transient of the core from every node at 0 V (I_TUN 0.17 uA, seed
8) passes the same point at 10 us (VN 0.34 V, ICP 1.48 V, OUTP 0.03 V): VN settles by 15 .. 20 us,
ICP by ~30 us, and the OTA output tails then lift the filter's nodes against the CMFB sinks at
30 .. 40 us. With `.option gminsteps=5` spice3 gmin stepping and source stepping both fail on the
same case and the 10 us snapshot is used again (-263 dB).

How rare: the AC deck at ss_cold, nominal and seeds 1 .. 10, 0.17 and 0.1 uA, codes 0 and 63 (44
operating points): only seed 8 at 0.17 uA, code 0 fell back; every other one converged by true
gmin stepping.

**What reaches it: only the solver.** Scratch transients of the core (oscillator held in reset,
dac6, filter, detector, pin load; I_TUN 0.1 uA, code 0; a 0.1 V a side tone at 37.8 kHz about
VDD/2), ss_cold nominal and seeds 1 .. 10, schematic with biquad 2 extracted:

- supply ramp 0 -> VDD in 1 us: the output common mode is within 0.15 V of VDD/2 from 55 .. 63 us;
  13.6 .. 32.3 mV out at 300 us, every seed;
- 10 us ramp, then the code 0 -> 63 -> 0, then CAPSEL 0 -> 1 -> 0, then a 10 us dip to 0.5 VDD:
  alive after each, every seed;
- 1 ms ramp (nominal only; 547 s of CPU): the filter wakes during the ramp at VDD ~1.0 .. 1.2 V;
- I_TUN stepped 1 -> 0.5 -> 0.2 -> 0.1 uA every 100 us: alive at 0.1 uA, every seed.

None ended dead. One mode change leaves the filter without common mode for a while: a CAPSEL
0 -> 1 edge at 0.1 uA takes the output common mode to 0.08 V (every seed), back within 0.15 V of
VDD/2 after 228 and 234 us (seeds 0 and 8, CAPSEL held at 1); the 1 -> 0 edge recovers in ~20 us.
That is the charge on the banks' bottom plates, which float at CAPSEL = 0 and sit at 0.55 .. 0.75 V
after a power-up (the design review's lesser item on the banks); the CMFB loops restore the ten-times
larger nodes from I_C. It ends, and is no state.

**Fix in the decks.** The AC decks' last resort is the settled power-up: `optran 1 1 1 1u 1m 0`
(Newton, gmin and source stepping stay first; when all three fail, the transient op runs 1 ms, ten
times the power-up's ~60 us at 0.1 uA, at steps of at most 1 us), in chain.py's `ac_deck` (model_search
and the ref and chain benches; set once, before the first `reset`: its times outlast a reset) and in
benches/filter_ac.sp. A peak under -30 dB is no working operating point: chain.py's `live_centre`
fails the bench and filter_ac withdraws its figures (model_search already refused such a peak).
Where Newton or a stepping converges nothing changes: ref_1m at tt, reference code 27, f0 at code 27
1001.9 kHz (as before); filter_ac at tt, f0 1066 kHz, gain -8.581 dB (as before) (`signoff sim
... --corner tt --samples 0`, schematic, biquad 2 extracted). The seed 8 case now gives -12.86 dB at
code 0 (scratch deck, 49 s of CPU against 28 s); its f0, 70.05 kHz, is 0.11 % under the DC solution's
70.13 kHz (Newton from a `.nodeset`): the floating bottom plates sit at 0.55 .. 0.75 V after the
power-up and at 0 V in the DC solution, and their junctions load the nodes differently. The
setting does not depend on device sizes; should a later filter take longer than 1 ms to wake, the
-30 dB floor fails the bench rather than passing a dead figure.

**The power-up bench.** benches/filter_powerup.sp (post benches/lib/powerup.py; row filter_powerup,
dead_cases <= 0, 10 fixed seeds at every corner): the core's instance with the oscillator held in
reset, I_TUN 0.1 uA, code 0, the tone above, three cases from every node at 0 V: a 10 us ramp, a
200 us ramp, and the 10 us ramp with a 5 us dip to 0 V at 150 us. `signoff sim
signoff/bident_sine.toml filter_powerup --corner ss_cold --samples 10` (schematic, biquad 2
extracted; ~130 s of CPU a run at ss_cold): dead_cases 0 on all 10 seeds; amp_mv 13.26 .. 31.77;
CMFB lines 0.599 .. 0.608 V; wake_us 53.2 .. 60.6 after the 10 us ramp, 0 after the 200 us ramp
(awake before the supply arrives), 6.0 .. 6.7 after the dip. Those ss_cold runs were made with the OTA of ff3ba28; the bench is rerun on the OTA of docs/notes/filter-current-plan.md below.

**Seen, not changed.** At the smallest current the filter has no bias for ~60 us after the supply
(dac6's lines first): a calibration started earlier scans a dead filter. The other decks that take
the filter's operating point (load_sweep, ota_lin, cmfb, biquad_cmfb, ota_in_tri) keep ngspice's
10 us fallback; their logs were not checked here for it.
