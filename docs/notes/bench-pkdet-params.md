# pkdet_params: the detector's model figures per corner and sample

**What it is.** `benches/lib/pkdet_params.py` (`measure(f_hz, run, tag)`) measures the four
figures that `model/pkdet_model.sv` reads (`pkdet_delta`, `pkdet_eps`, `pkdet_offset_of_delta`,
`pkdet_droop_mv_per_us`) at one tone, from one transient of the core's bias and detector
instance lines (chain.core_lines). The command bench `benches/pkdet_params.py` (bench
pkdet_params, no row) prints them at 1 MHz (held 110 mV) and 100 kHz (held 100 mV). The method is
in the library's docstring. Tests: `tests/test_pkdet_params.py` (13 tests: known records).

**Choices, and why.**
- The bias and detector alone, not the core's oscillator, DAC and filter before it: 10 us of the
  transient at 1 MHz took 19.5 s of CPU with them (static, filter output cut from OUTP), 14.6 s
  with their ports grounded, 1.5 s without (tt, one thread, work decks in build/). Under mismatch
  the detector therefore draws other devices than in the chain: a sample of the same spread,
  not the same chip.
- Two ramps per trip (coarse 1 % of A a period, fine 0.2 % a period from 1.5 % under the coarse
  reading, held by an ideal track-and-hold in the bench on HIT's rise). A single ramp over the
  span the seeds need (r0 0.89 .. 0.985) at 0.4 % a period cost 20 s at tt and read each trip to
  -0.1 .. +0.3 % of A only: at 1 MHz HIT sets on INP's crests only, at 100 kHz on INN's (one side
  trips first, so each side's crest comes once a period, not each half period). With the fine
  ramp the trip is the fine reading less half a period of it: +-0.1 % of A.
- delta from HOLD's charge-sharing step when UPDATE ends (CB2's plate from HB to VZ), off the rest
  of the TRACK = 0 trip at A, eps the TRACK = 1 trip less off: the model's two thresholds then equal
  the detector's two trips at the held amplitude, and delta is the capacitor ratio itself.
  pkdet_droop's delta (two held amplitudes, 80 and 130 mV) reads 5.22 % at tt against 4.95 % here:
  its slope also carries the update's landing growing with amplitude. Cross-check with this
  bench's deck at 80, 110 and 130 mV (tt, 1 MHz, work script in build/): charge-sharing delta
  0.0491 / 0.0495 / 0.0497; trips 76.25 / 104.73 / 123.66 mV (TRACK = 0) and 80.98 / 111.12 /
  131.19 mV (TRACK = 1); the two-amplitude fit of the TRACK = 0 trips gives delta 5.18 % and
  offset 0.39 mV, as pkdet_droop (5.22 %, 0.42 mV). Either split gives the same trip at 110 mV.

**Simulator's spread.** At tt, one sample, largest steps T/133, T/200, T/400: r0 moves by up to
0.1 % of A at 1 MHz and 0.3 % at 100 kHz (offset_of_delta 0.053 / 0.053 / 0.036 at 1 MHz,
0.008 / 0.028 / 0.066 at 100 kHz): the last charge pulse of UPDATE lands HOLD differently. An
earlier work deck (UPDATE at 100 kHz, steps T/200 .. T/2000) gave HOLD 953.17 .. 953.39 mV, not
converging with the step. The bench uses T/150. The drift reads to about 1e-5 mV/us over its 4
periods: the detector's leakage (pkdet_droop: 0.005 V/s at tt, 0.031 V/s at ff_hot, i.e. 5e-6 and
3e-5 mV/us of HOLD) is at or under that, so the droop figures are the resolution, of either sign.

**Runs** (uncommitted tree at 2026-12-23, schematic, `signoff sim signoff/bident_sine.toml
pkdet_params --corner C [--samples N] -j 1 --out build/h_pkdet_params/...`, steps T/150):

| corner, samples | delta 1m / 100k | eps 1m / 100k | offset_of_delta 1m / 100k | droop 1m / 100k (mV/us) | CPU s |
|---|---|---|---|---|---|
| tt | 0.0495 / 0.0494 | 0.0086 / 0.0086 | 0.032 / 0.007 | -1.1e-5 / -3.8e-6 | 8.4 + 9.1 = 17.5 (with LO1 = 0.94) |
| ss_cold | 0.0508 / 0.0508 | 0.0081 / 0.0083 | 0.041 / 0.072 | -6.9e-6 / -1.6e-6 | 15.1 (LO1 = 0.98) |
| ff_hot | 0.0480 / 0.0478 | 0.0120 / 0.0133 | 0.022 / 0.077 | 1.8e-5 / -1.1e-5 | 15.2 (LO1 = 0.98) |
| tt, 3 seeds (LO1 = 0.98) | 0.0490 .. 0.0497 / 0.0488 .. 0.0497 | -0.0071 .. 0.0263 / -0.0108 .. 0.0263 | -0.27 .. 0.33 / -0.27 .. 0.40 | -2.6e-5 .. 1.9e-5 / -1.3e-5 .. 2.3e-6 | 15.1 .. 15.7 |

Under mismatch delta stays a capacitor ratio (sigma 0.0004); the comparators' offsets move off and
eps against each other (r1 = 1 + eps + off stays near 1.011 .. 1.017).

**A range that was too narrow** (found on the way, fixed). With the TRACK = 1 coarse ramp from
0.98 A (read from 0.995 A), ss_cold over 10 seeds failed 2 (sample 6 and one more: "TRACK = 1,
coarse ramp: HIT already set at the start of the ramp"): their r1 lies under 0.995, the
comparators' offsets pulling the TRACK = 1 trip under the held value. The ramp now starts at
0.94 A (4 periods more, tt 16.7 -> 17.5 s of CPU).
Rerun, ss_cold, 10 seeds, LO1 = 0.94: 9 of 10 read; sample 6 still gives no figure, now
"TRACK = 1: the coarse reading held 102.987 mV, HIT set at 101.248 mV": HIT's first sample over
0.9 V came 1.7 mV of amplitude before the track-and-hold froze, so HIT was over 0.9 V only briefly
(not latched) and set for good later. Not yet looked at (record in
build/h_pkdet_params/ss_cold_s10/spec/pkdet_params/ss_cold_sample_6/): open.
