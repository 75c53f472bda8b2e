# logic: upward creep of 0.2 mV per step ended the search at c1 (droop_up_1m, fixed)

**Symptom.** logic_tb case droop_up_1m (model, 1 MHz, tt file, held value creeping up
0.2 mV per 16-period step = 0.0125 mV/us, design review R8's figure): code 24, reference 27,
missed by 3. The up scan's band was 23..30; the down scan had no hit, so cal_ctrl fell back
to CODE = c1 = 24, as the architecture's rule says. Downward 0.2 mV/step: code 28, met.

**Cause.** Pass 2 re-took the peak once and held it through both scans, from the end of the
re-take to the end of the down scan: 50 steps, 100 ticks = 800 tone periods. At +0.2 mV/step
that is +10 mV on a held 114 mV, 8.8 %, more than delta - offset (4.6 %): the (1 - delta)
threshold passed the crest about half-way, early in the down scan. Linear drift cancels
between the two scans only while both scans still see a band. Runs of search_1m with the
file's droop set by hand (model, 2026-12-23, before the fix): +0.1, +0.125, +0.15 mV/step met
(27, down band 25..30, 25..29, 27..28); +0.175 mV/step missed (24, no down band).

**Fix.** Pass 2 clears the detector and re-takes the peak over c1-4 .. c1+4 a second time
between the up and the down scan (rtl/cal_ctrl.sv, its header). Each scan now holds the
value of its own re-take for at most 25 steps (400 tone periods), half the former hold, and
the two scans see the same droop at mirrored codes: the up scan's band leans to low codes and
the down scan's to high codes by the same amount to first order, which the mean of the four
edges cancels (droop_up_1m below: 23..30 and 24..32 against 22..32 without droop).
This is the architecture's intent (linear droop cancels between scans, the hold no longer
than 50 steps), now with both bands at R8's creep. The other option, falling back to the up scan's band
alone when the down scan has none, was not taken: it keeps the 50-step hold and gives up the
cancellation exactly when droop is large, leaving the up band's lean in the code. Cost: 9
steps of 2 ticks more: search_1m read DONE 1477 us after START against 1332 us before (1 us
polling; the later DONE of docs/notes/logic-start-lost-after-done.md adds one CLK cycle of
it). Pass 1 and the first steps after START are unchanged; the ports are unchanged.

**Runs** (logic_tb, all cases, model/ and tests/cases/model_params_tt.txt of commit 7e8dce8,
RTL and bench of the uncommitted tree at 2026-12-23 16:00, in build/h_logic/tree_head; case:
code, reference, edges up, down):

| case | before the fix | after the fix |
|---|---|---|
| droop_up_1m (+0.2 mV/step) | 24, 27, 23..30, none: missed | 27, 27, 23..30, 24..32: met |
| droop_down_1m (-0.2 mV/step) | 28, 27, 21..35, 18..36: met | 28, 27, 21..35, 20..34: met |
| droop_up_limit_1m (+0.05) | 27, 27, 22..32, 23..32 | 27, 27, 22..32, 22..32 |
| droop_down_limit_1m (-0.05) | 27, 27, 22..33, 21..33 | 27, 27, 22..33, 21..33 |
| droop_up_limit_100k (+0.05) | 13, 13, 9..17, 11..16 | 13, 13, 9..17, 10..17 |
| droop_down_limit_100k (-0.05) | 14, 13, 9..19, 8..19 | 14, 13, 9..19, 8..18 |
| no_hit_pass2 | 24 = c1 | 24 = c1 |

Before: the RTL of commit 7e8dce8 in the same bench, failures 2 of 20 (droop_up_1m and the
20th case, start_after_done, which came with docs/notes/logic-start-lost-after-done.md);
after: 0 of 20; x_outputs 0 both. The other twelve cases read as before. Under signoff
(`signoff sim signoff/bident_sine.toml logic_tb`, run in a copy of commit 7e8dce8 with these
RTL and bench files, build/h_logic/logic_tb_snap): logic_bench 0 failures, logic_reset 0.
tests/rtl/tb_cal_ctrl.sv (make rtl-test) checks the new sequence on its own stand-in: with
0.2 mV/step either way both scans keep a band and the code is within one of the peak, every
search that reaches pass 2 holds twice, each hold at most 25 steps (401 tone periods read;
the former RTL reads 801 and fails) and after a CLR.

**Margin.** Case droop_up_1m with its droop set by a plusarg in a copy of the bench
(build/h_logic/study, same model and RTL as above): +0.3 mV/step met (27, up 25..27, down
25..31); +0.4 mV/step missed (24, no up band: c1 = 24 is 3 codes under the peak, so the up
scan reaches the crest later than the down scan), +0.5, +0.6, +0.8 missed the same way.
Downward -0.3 .. -0.8 mV/step all met (28). Before the fix the upward edge lay between
+0.15 and +0.175 mV/step. The guard in the design is still pkdet's droop bound (row
pkdet_droop; run B read 0.013 .. 0.287 V/s, about 0.005 mV per step at 1 MHz, downward):
R8's 0.2 mV/step is 4x the block's bound of 0.05 mV/step, and the search now holds to 6x.
