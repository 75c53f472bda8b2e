# logic: upward creep of 0.2 mV per step ends the search at c1 (droop_up_1m, open)

**Symptom.** logic_tb case droop_up_1m (model, 1 MHz, tt file, held value creeping up
0.2 mV per 16-period step = 0.0125 mV/us, design review R8's figure): code 24, reference 27,
missed by 3. The up scan's band was 23..30; the down scan had no hit, so cal_ctrl fell back
to CODE = c1 = 24, as the architecture's rule says. Downward 0.2 mV/step: code 28, met.

**Cause.** Pass 2 holds from the end of the re-take to the end of the down scan, 100 ticks =
800 tone periods: +10 mV on a held 114 mV, 8.8 %, more than delta - offset (4.6 %). The
(1 - delta) threshold passes the crest about half-way, early in the down scan. Linear drift
cancels between the two scans only while both scans still see a band. Runs of search_1m with
the file's droop set by hand (model, 2026-12-23): +0.1, +0.125, +0.15 mV/step met (27, down
band 25..30, 25..29, 27..28); +0.175 mV/step missed (24, no down band). So the search holds
to about 3x pkdet's bound of 0.05 mV/step upward; both limit cases (+-0.05 mV/step at 1 MHz
and 100 kHz) are met.

**Fix.** Not made: the case stays as a listed miss. The guard in the design is pkdet's droop
bound (row pkdet_droop; run B read 0.013 .. 0.287 V/s, about 0.005 mV per step at 1 MHz,
downward). Options for cal_ctrl, when it is next revised: re-take the peak between the two
scans, or fall back to the up scan's own band when the down scan has none.
