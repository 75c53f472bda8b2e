# oscillator at ff_hot: the 0.17 uA tone runs at 232 kHz and is still drifting

**Symptom.** model_search at ff_hot, seed 1 (`signoff sim signoff/bident_sine.toml model_search
--corner ff_hot --samples 2`, biquad 2 extracted, 10:45 .. 11:40 UTC, f6b5931): no value. The
100 kHz tone point failed with "the peak is at an end of the sweep". Its oscillator record
(bias and osc alone, I_TUN 0.17 uA, chain.osc_record at a 1000th of the expected period) showed
VCP - VCN periods shortening steadily from 6.6 us to 4.1 us over the 131 us record. The median
gave 232 kHz against eq. (1)'s 85 kHz, and 7 periods were more than 5 % off the median. The AC
window (f_osc / 2.5 .. 2.5 f_osc, 93 .. 580 kHz) then missed code 0's centre, which lay under
93 kHz. Seed 2 at the same corner gave 162 kHz at 0.17 uA and a 1 MHz tone of 1492 kHz at 1.85 uA,
with reference code 63.

**Cause.** Not found. The steady drift says something slow is still settling in the tuning path
or the oscillator at 105 C, 1.98 V. Leakage into the capacitor nodes at the lowest current is
a candidate, since it adds to I_TUN, and ITUN's bench source of 100 Mohm with 1 pF is another.
Neither was probed.

**Fix.** None yet. model_search runs fixed currents, not currents trimmed to each tone (design
review D14, signoff/pending d14_search_tones), so this seed's tone is neither near 100 kHz nor
settled. The 5-period record (8 before) shortens the record but does not cause the drift. A
longer record would have read a still higher f.
