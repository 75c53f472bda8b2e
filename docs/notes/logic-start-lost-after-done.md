# logic: a START sent on seeing DONE was lost after an ignored START (start_after_done, fixed)

**Symptom.** logic_tb case start_after_done (model, 1 MHz, tt file): START A lands in the
search's last step and is ignored (a search runs); START B, sent half a CLK period after
DONE rises, starts nothing: 8 CLK cycles later the state machine is still finished and
DONE = 1, with the result of the search that A could not restart. Same with the RTL of
commit 7e8dce8 and with the droop fix alone (docs/notes/logic-droop-up-fallback.md).

**Cause.** The START catch flop (req) is cleared asynchronously by ACK and held clear while
ACK is high, until the cleared request has come through its two-flop synchroniser: 3 CLK
cycles after each acknowledge, taken or ignored. DONE was done_r & ~req, so when A's
acknowledge fell in the search's last cycles DONE rose inside that blind window, and a START
sent on seeing DONE hit a flop held clear.

**Fix.** DONE comes from done_q, a CLK-domain flop that follows done_r one cycle later and
only while ACK is low (cleared with done_r on a CAPSEL edge or a taken START);
done = done_q & ~req keeps the drop at once on a caught START. DONE therefore rises only once
the catch flop is armed again: one CLK cycle after the search ends, or after ACK falls. A
START while DONE = 0 is ignored, as before; one after DONE rises always starts a search.
The ports and pass 1's steps are unchanged (benches/whole.sp ends before DONE).

**Runs** (logic_tb, model of commit 7e8dce8, tt file, uncommitted tree at 2026-12-23 16:00):
start_after_done missed with the committed RTL and with the droop fix alone ("START B lost:
8 CLK after it state 12, DONE 1; START A acknowledged at the end 1"); met with this fix
(code 27, reference 27), and all 20 cases met. make rtl-test: failures = 0. The case checks
that A was still acknowledged when the search ended, so it fails if it misses the window.

**Left as is.** DONE still mixes the START domain in (the drop at once): a START edge that
coincides with done_q's rise can give DONE a pulse as short as the skew of the two inputs of
its AND; a user's logic reads DONE through its own synchroniser. A metastable req (a START
edge as ACK or RST_N releases the flop) reaches DONE only while done_q = 0, which holds for
at least one CLK cycle after either release.
