# The OTA's HD2 under mismatch (design review D9)

**What failed.** chain_1m at tt over 4 fixed seeds gave HD2 -48.5 .. -60.4 dBc against -104 on the
nominal sample (design review, D9). The architecture budgets HD2 at -60 dBc or less.

**Where it comes from.** `ota_lin` (one OTA, +-150 mV differential at 1 MHz, outputs held at
VDD/2) now prints hd2_dbc beside hd3_dbc. Over 10 fixed seeds at tt (`signoff sim
signoff/bident_sine.toml ota_lin --corner tt --samples 10`, schematic, tree of 2026-12-23):
HD2 -76.6 .. -45.4 dBc (sigma 11 dB), HD3 -62.1 .. -59.4 dBc; nominal HD2 -195.7 dBc. The OTA
alone makes the even harmonic. Its current division is exact only while the translinear loop
P1-P3 / P2-P4 is matched: with the loop's mismatch eps = exp(dVth / (n U_T)) - 1, the output is
(K I1 - I2) / (K I1 + I2) with K = 1 + eps, whose second-order term gives HD2 ~ eps X / 4
(X = i / I_B, about 0.35 at this input). A 2 mV loop offset gives about -45 dBc. The tails and
the input pair give an output offset, not HD2 (to first order).

**Attempts** (each in a copy of the project, ota_lin, tt, 10 fixed seeds; none kept):

| attempt | change | HD2 over seeds, dBc | HD3 nominal, dBc | why not kept |
|---|---|---|---|---|
| 0 | as built: P1-P4 W/L 100/0.5, tails 8/2 | -76.6 .. -45.4 | -61.5 | |
| 1 | P1-P4 200/1 (4x area, same W/L) | -70.8 .. -50.2 | -51.8 | HD3 over its -58 dBc row |
| 2 | tails 32/8 (16x area) | -89.2 .. -48.2 | -74.5 | the tails' current moved (Gm over eq. 2 0.67): not a like-for-like change; HD2 still -48 |
| 3 | P1-P4 200/0.5 (2x area) | -73.0 .. -47.8 | -57.1 | HD3 over -58 dBc |
| 4 | P1-P4 150/0.75 | -69.6 .. -48.2 | -55.5 | HD3 over -58 dBc |

Larger translinear devices reduce HD2 about as the square root of area, but their gate
capacitance at D1/D2 loads the loop at 1 MHz and HD3 rises past its row. Attempt 2 points to
the other way: HD2 and HD3 both fall with the modulation depth X = i / I_B, that is with more
I_B (and I_C with it, to hold Gm, eq. 2), paid in supply current (12 OTAs; idd_1m has about
100 uA in hand at tt). That is a change of the filter's current plan (dac6's scale and eq. 5's
centre with it), not made here.

**Status.** Row ota_hd2 (ota_lin.hd2_dbc <= -60 dBc, 10 fixed seeds at tt) stands unmet on
`signoff/pending` with its best figure.
