# logic: a START just after RST_N with CAPSEL = 1 is lost (start_after_reset_capsel1, fixed)

**Symptom.** logic_tb case start_after_reset_capsel1 (model, CAPSEL = 1, I_TUN 0.17 uA,
10 kHz): RST_N released, a 200 ns START one CLK period later; 20 CLK periods on the state
machine is idle with DONE 0 and CODE 27, and no search follows. The same strobe with
CAPSEL = 0 starts a search (start_short).

**Cause** (rtl/cal_ctrl.sv, traced in the bench). The CAPSEL synchroniser cap_s is reset to
000, so with CAPSEL = 1 it reads a rising edge on the third CLK edge after rst_s rises. The
START request reaches req_now on the same edge. The cap_edge branch takes that cycle, so the
case statement that starts a search is not run, but `ack` is set for every req_now. The
request is cleared and never starts a search. Any START whose request lands on the cycle of a
CAPSEL edge is lost the same way; the one after a reset needs no CAPSEL change by the user.

**Fix** (rtl/cal_ctrl.sv). `ack` is set only when the request is taken: on a cycle without a
CAPSEL edge, where it starts a search (idle, or after DONE) or is ignored (a search runs). On the
edge's cycle the request waits one cycle. The condition is written so that an unknown req_now
(the START flop before its first clear in Icarus) sets nothing: a first form, `if (!req_now) ack
<= 0; else if (...) ack <= 1;`, took the else branch on X, set ack, and held the flop cleared
over tests/rtl/tb_cal_ctrl.sv's first START (that bench's first search timed out). With the fix:
make rtl-test failures = 0, make rtl-synth clean, logic_tb start_after_reset_capsel1 met (code
14, reference 13), failures 1 (droop_up_1m), x_outputs 0; the flow still routes clean (flow bench:
0 violations, setup slack 297.42 ns, hold slack 0.143 ns; signoff sim, tree of 2026-12-23 12:45).
