# pkdet: the TRACK = 0 trip is not a ratio at ff_hot (pkdet_offset reads 3.41; closed)

**Status.** Closed by a new schematic: delta is a ratio of MIM capacitors and the compare runs
through the update's own path; the cause found there, the attempts and the figures are in
`docs/notes/pkdet-ratio-by-capacitance.md`. What follows is the record of the schematic before.

**Symptom.** `signoff sim signoff/bident_sine.toml pkdet_droop --corner ff_hot`: delta_pct = 1.28,
offset_mv = -4.37, offset_over_delta = 3.41 (row pkdet_offset, max 0.5); tt: 3.03 %, -0.42 mV, 0.137.
pkdet_step at ff_hot had hit_errors = 0, with the -2.4 % steps hitting. The two benches agree once
the trip is read per amplitude: trip = (1 - 0.0128) A - 4.37 mV is 6.7 % under the held value at
A = 80 mV and 4.6 % at 130 mV (5.7 % at 100 mV, so -2.4 % hits and -10 % does not). The bench's
two-amplitude fit is right; the circuit's trip was a ratio plus a constant shift at ff_hot.

**Cause** (schematic, DC runs with HOLD forced, crest swept, kit models at tt and ff_hot). Three terms:
1. The decision sat off the OTA balance. MSK sank half of a side's current against MREP, a full
   copy of MPO, so fire changed state with o1 ~nUT ln 2 above dg. Referred to the input, that is a
   systematic offset: -3.4 mV at tt and -9.7 mV at ff_hot (common inputs INP = INN). Update and
   compare share it, but pair D scales HOLD - VCM, and that includes this offset. Pair D's common
   current (I_D / 2 into each mirror node) also moves the off-balance decision point, which
   gives a constant shift: 0.35 mV at tt and 0.93 mV at ff_hot with HOLD = VCM.
2. The steering and dump switches of pairs D and E were lvt pfets, 0.42/0.35. Off (VGS = 0,
   VDS = 0.4 V), each one leaks 0.19 uA at ff and 105 C. That is more than pair E's tail (0.13 uA)
   and about half of pair D's (0.41 uA). It is 1 nA at tt and 50 fA at ss_cold. In compare,
   MDDA passed 0.18 uA of MAD1's 0.25 uA from VDD, so only a quarter of pair D reached o1.
3. The max-input pair is a soft maximum: M1N still carries e^(-A/nUT) of the crest current, so
   the crest moves the OTA by tanh(A/(2 nUT)) (0.71 at A = 80 mV and ff_hot). This grows with
   temperature and is left as it is. It makes delta rise a little with amplitude.

**Tried, not kept** (`xschem/pkdet.sch`; the schematic in the tree is the one before). MSK made the I_B unit (2/2), the current of one side, so fire
decides at the OTA balance. The systematic offset falls to -0.08 mV at tt and -1.36 mV at
ff_hot. The constant shift falls to 0.20 and 0.44 mV. The four dump switches made
regular-VT pfets, 0.42/0.5 (source at VDD): 0.2 pA off at ff and 105 C. The four steering
switches lvt 0.42/1: 2.9 nA off at ff and 105 C, and 0.49 uA on at ss_cold (VSG 0.9 V,
VSD 0.1 V). A first cut used regular-VT 0.42/0.5 for all eight switches (state "regular"
below). At ss_cold that switch passes 7 nA, because its source sits at o1 ~0.9 V. Neither pair
was steered there, and pkdet_step read 4 errors.
Pair D's tail stays at 1/10 of the unit. A stack of six (1/6) gave delta 3.95 % but offset
-2.08 mV at ff_hot: offset_over_delta 0.527, which misses the row. MREP at half width (0.5/0.5)
against a half-unit MSK did not carry half (narrow-width effect): 1.18 at ff_hot. Both were
dropped.

**Runs** (schematic; `signoff sim signoff/bident_sine.toml BENCH --corner C --out build/det_BENCH_C`;
CPU is ngspice's user time, one thread):

| state | bench, corner | delta_pct | offset_mv | offset_over_delta | droop_v_per_s | hit_errors | CPU s |
|---|---|---|---|---|---|---|---|
| before | pkdet_droop ff_hot | 1.28 | -4.37 | 3.41 | 0.287 | | 199 |
| before | pkdet_droop tt | 3.03 | -0.42 | 0.137 | 0.013 | | 180 |
| pair D 1/6, MSK unit | pkdet_droop ff_hot | 3.95 | -2.08 | 0.527 | 0.284 | | 174 |
| pair D 1/6, MSK unit | pkdet_step ff_hot | | | | | 0 | 91 |
| regular | pkdet_droop ff_hot | 2.83 | -0.41 | 0.147 | 0.283 | | 193 |
| regular | pkdet_step ff_hot | | | | | 0 | 95 |
| regular | pkdet_droop tt | 2.69 | -0.20 | 0.076 | 0.012 | | 205 |
| regular | pkdet_step tt | | | | | 0 | 110 |
| regular | pkdet_step ss_cold | | | | | 4 | 99 |
| regular | pkdet_droop ss_cold | no value: HIT never set in the ramp at 80 mV | | | | | 87 |
| tried | pkdet_step ss_cold | | | | | 4 | 97 |
| tried | pkdet_droop ff_hot | 2.67 | -0.62 | 0.233 | 0.284 | | 183 |

The original schematic gave pkdet_step ss_cold hit_errors = 0, on a deck with the original
netlist (build/det_work, same models and cells). Not run on the tried schematic: pkdet_step at ff_hot and
tt, and pkdet_droop at tt and ss_cold.

**Why not kept, and what is open.** The tried schematic meets pkdet_offset at ff_hot (0.233)
but loses pkdet_hit at ss_cold, which the schematic before meets at every corner; a wrong HIT
decision costs the search more than an offset inside the band, so the schematic before stays
and pkdet_offset at ff_hot (3.41) stays on `signoff/pending`. pkdet_step at ss_cold misses on
the tried schematic with 4 errors: the 0 % steps hit with
TRACK = 1 at both tones, and the -2.4 % steps miss with TRACK = 0. The original schematic met
it (0). The same deck with MSK back at 1/2 unit and MREP unchanged gave 2 errors (the 0 % steps
hit), so epsilon is lost at ss_cold with both changes, and delta with the MSK change. Cause not
yet found; candidates are the 0.42/1 steering switches' on-resistance and capacitance against
pair E's 0.07 uA halves, and where the full-unit MSK decides at -40 C. delta is ~3 % at tt and ff_hot, not the ~5 % that the plan aims at. The TRACK = 0
step at -2.4 % then has about 0.4 % of margin. Raising pair D's current also raises the
constant shift from its common current (term 1, what is left of it). A delta near 5 % with the
row met needs pair D's common current kept out of the mirror, for example with a balanced
dump in update. The soft maximum (term 3) is still there. The droop at ff_hot is 0.28 V/s
against 0.3. It is the clear switch MCL's n+ junction (2.6 pA down) minus MCS's p+ junction
(1.2 pA up); their equal areas do not make equal leakage. The 20-seed offset run (R4) is not
built. With fire = 1 the tried block drew ~15.6 uA, over its 15 uA line.
