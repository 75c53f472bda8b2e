# whole at ss_cold: a time column that does not increase

**What failed.** Run S (`.ci/run` on a copy of the working tree of 2026-12-23 06:26 UTC): rows main
and main_logic gave no value at ss_cold; `benches/lib/whole_post.py` stopped on "whole.txt: time
does not increase".

**Cause.** ngspice's `wrdata` writes five significant digits by default. Past 10 us a 5 ns step
record prints time to 1 ns, so two accepted points less than 1 ns apart (the step is cut at an
edge) print the same time: 7.5755e-05 three times in that record. The measure was right to refuse
it.

**Fix.** `set numdgt=10` before `wrdata` in benches/whole.sp and in every deck of benches/chain.py
(the other decks that write records had it). The same record with the repeated points dropped
reads thd -49.79 dBc, 91.45 mV, 5 code steps (whole_post on a copy, ss_cold).

**Again, at fifteen digits.** model_search at ss_cold, seed 1 (`signoff sim ... --samples 2`, the
oscillator record of 5 periods): the detector's run at 100 kHz (benches/lib/pkdet_params.py) cut
its step to ~1e-17 s at a source's corner at 460 us, and ten of its points printed as
4.6000000000e-04, so the record was refused ("time does not increase"). `set numdgt=15` in every
deck that writes a record for a measure (benches/chain.py, benches/filter_hd.py, benches/whole.sp,
pkdet_params.py) prints time to 1e-19 s there; `numdgt=15` was checked to print 16 significant
digits in ngspice 45.
