# osc: irregular periods beside the detector (shared ladder) and latch steps in the simulator (D1)

**Bench.** `benches/osc_reg.sp` (row osc_irregular): bias, osc, dac6 on ITUN_CP and pkdet on their
real lines, the code stepped 27 -> 0 -> 63 through kit buffers with CLR, FCLR and UPD toggling, at
I_TUN = 2 uA and 0.4 uA; `benches/lib/periods.py` counts the TONE periods more than 5 % off the mean.

**Symptom** (schematic, uncommitted tree at 2026-12-23, `signoff sim ... osc_reg --corner C --out
build/h_osc/osc_reg_C`, one nominal sample). With the former bias (one VDD ladder for VH, VCM, VL):
ff_hot, 2 uA: periods 0.75 us, then 0.60, 0.34, 0.31, 0.59, 0.67 us from the first code step on
(12 us), back to 0.75 after ~5 us; 0.4 uA: 6 % short at the first step. The same as the
pending row tone_code_step (whole, TONE at 0.43 .. 0.83 us after the first code change).

**Cause 1 (circuit).** At the first code step CLR closes pkdet's clear switch, which ties its 5 pF
hold capacitor to VCM. The VCM tap had 1 pF and ~90 kohm: VH, VCM and VL fell together by
0.22 / 0.26 / 0.22 V (ff_hot, 12.25 us) and came back over ~2 us, so the thresholds ran under the
triangle and the latch turned early. Saved nodes of a local copy of the run deck (0 .. 20 us,
ff_hot, 2 uA): vh 1.188 -> 0.968 V, vcm 0.990 -> 0.727 V, vl 0.792 -> 0.572 V at 12.25 us.

**Fix 1.** The oscillator takes nothing from the shared VCM line. `xschem/bias.sch`: VH and VL come
from a string of their own, V_H = V_A + I_B R_U and V_L = V_A - I_B R_U (a pfet unit on VBP into
V_H, an nfet unit on IREF out of V_L, two ladder units R_U), with V_A = VDD/2 from a second ten-unit
ladder that only carries the two units' difference; the first ladder now only makes VCM (for the
filter's CMFB and the detector, VDD/2 as before). The height 2 I_B R_U no longer follows VDD
(design review D2). `xschem/osc_cm.sch`: the common-mode reference is a replica of the sense path
on VH and VL (two followers, two 1 Mohm resistors), so the loop holds the triangle at the middle of
the thresholds whatever V_A is; the osc's VCM port is no longer used. Bias draws 25 uA (line: 15).

**Runs after fix 1.** osc_reg tt: irregular_periods = 0, worst 0.71 % (2 uA) and -1.70 % (0.4 uA,
the common-mode settling after start-up), no trace of either code step (within +-0.7 %); 240 s of
CPU. osc_hold tt drift 0.40 % (376.4 / 377.9 mV), ss_cold 3.70 % (377.1 / 391.0 mV, missed as
before: D5); osc_cm tt 65.6 deg; vi_loop tt 81.9 deg; osc_start tt 3.80 us; osc_span tt f_high
2403.1 kHz, f_low not printed (see cause 2).

**Cause 2 (the simulator).** The other irregular periods are TONE bursts at 25 .. 100 MHz (runt
periods of 10 .. 40 ns) with Q and QB of the SR latch both near mid-rail, VCP and VCN moving toward
each other (both steering pairs half on), and no comparator near its threshold. They move or vanish
when only the time step or the record length changes:
- tt, 0.4 uA (former bias), max step 20 ns: bursts at 131, 152, 157, 249 us (160 us record: at
  139 us instead); 10 ns and 5 ns: none.
- ff_hot, 0.4 uA (new bias), 0 .. 75 us: 5 ns: bursts at 10 us and 48.6 us; 2 ns: at 8.2 and
  18.9 us; 1 ns: none (21 periods within 3.11 .. 3.18 us). Gear integration or trapezoidal damping
  (xmu) at 5 ns leave the latch at mid-rail for good.
Before each burst the latch's outputs ring from step to step (+-10 mV on Q, +-15 mV on QB: the
trapezoidal rule on nodes whose time constant is picoseconds), and at the next slow comparator edge
Newton lands on the latch's metastable point, which a step of nanoseconds cannot leave. Not a
circuit fault, but every bench whose step is a few ns can read it: chain_200k's step is a 250th of a
period, 20 ns at 200 kHz, which is where its 35 % long period at ff_hot came from most likely
(osc-ff-hot-200k-glitch.md); osc_span at 0.1 uA (5 ns) now shows one at tt.

**Later.** Cause 2 is traced in osc-latch-timestep.md: Newton lands the latch on its metastable root
during a step that spans a comparator's fast rise, with both latch inputs inactive; the benches now
set chgtol = 1e-16 C and a maximum step under a 600th of the period.

**Open (at the time).** A latch whose simulation does not depend on the step (or a bench step of 1 ns, whose
CPU is far over the budget) is not done; osc_reg at ff_hot still reads bursts (87 at 4 / 5 ns).
