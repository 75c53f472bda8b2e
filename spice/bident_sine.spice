* bident_sine: the generator with its calibration logic (architecture.md, "Pins of bident_sine").
* The analog blocks are bident_sine_core (spice/core.spice); the logic is rtl/cal_ctrl.sv, run
* by ngspice's d_cosim in Icarus (build/rtl/cal_ctrl.vvp, `make rtl-build`). Pins that reach the
* logic (CLK, RST_N, START) enter through kit buffers, then threshold bridges; the logic's
* outputs leave through level bridges into the core's kit buffers (code, detector controls) and
* one kit buffer for DONE. Needs spice/osc.spice, biquad.spice, filter.spice, core.spice.
* $ROOT in the logic's path (cal_rtl, at the end) stands for the project's root: signoff
* replaces it, and it is replaced by the root's path wherever the netlist is run outside sign-off.
*
* Ports:
*   VDD, VSS     supply 1.62 .. 1.98 V, ground
*   ITUN         in, tuning current INTO the pin, 0.1 .. 5 uA; f_osc 0.51 .. 0.64 MHz/uA at tt (5
*                and 0.1 uA), 0.36 .. 0.92 MHz/uA over the corners and the pin range (osc_span by
*                signoff sim, schematic, docs/notes/filter-dac-copy-cascode.md), so I_TUN is set to
*                the wanted tone on each part
*   IREF         in, reference current INTO the pin, 5 uA
*   CAPSEL       in, CMOS: 0 = 100 kHz .. 1 MHz
*   START        in, CMOS: a rising edge starts a calibration
*   RST_N        in, CMOS, active low, asynchronous; held low at power-up until VDD has settled
*                (the logic's flops have no power-on reset)
*   CLK          in, CMOS, 1 MHz +-10 %
*   OUTP, OUTN   out, the differential sine, common mode VDD/2; load 0.5 pF a side (outside)
*   DONE         out, CMOS
*   CODE0..CODE5 out, CMOS, the DAC code in use
*   TONE         out, CMOS (a test pin of the first cut: the oscillator's square wave)
.subckt bident_sine VDD VSS ITUN IREF CAPSEL START RST_N CLK OUTP OUTN DONE
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TONE

xcore VDD VDD VDD VDD VDD VDD VSS ITUN IREF CAPSEL RST_N ci0 ci1 ci2 ci3 ci4 ci5
+ clr_i track_i fclr_i upd_i VCP VCN VCP VCN OUTP OUTN TONE hit
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 bident_sine_core

* input pins of the logic: one kit buffer each (the pad's load on the user)
xbclk CLK   VSS VSS VDD VDD clk_b   sky130_fd_sc_hd__buf_2
xbrst RST_N VSS VSS VDD VDD rstn_b  sky130_fd_sc_hd__buf_2
xbst  START VSS VSS VDD VDD start_b sky130_fd_sc_hd__buf_2
xbcap CAPSEL VSS VSS VDD VDD cap_b  sky130_fd_sc_hd__buf_2

* ---- the logic: thresholds at 0.4 / 0.6 VDD, bridge delays set (XSPICE defaults to 1 ns)
aina [ clk_b rstn_b start_b TONE hit cap_b ] [ clk_d rstn_d start_d tone_d hit_d cap_d ] cal_a2d
acal [ clk_d rstn_d start_d tone_d hit_d cap_d ]
+    [ c5_d c4_d c3_d c2_d c1_d c0_d done_d clr_d track_d fclr_d upd_d ] cal_rtl
aout [ c5_d c4_d c3_d c2_d c1_d c0_d done_d clr_d track_d fclr_d upd_d ]
+    [ ci5 ci4 ci3 ci2 ci1 ci0 done_a clr_i track_i fclr_i upd_i ] cal_d2a
* DONE leaves through a kit buffer
xbdone done_a VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
* wire load estimates: the logic's lines into the core (about 100 um of metal 2 each)
cw_ci0 ci0 VSS 10f
cw_ci1 ci1 VSS 10f
cw_ci2 ci2 VSS 10f
cw_ci3 ci3 VSS 10f
cw_ci4 ci4 VSS 10f
cw_ci5 ci5 VSS 10f
cw_clr clr_i VSS 10f
cw_trk track_i VSS 10f
cw_fcl fclr_i VSS 10f
cw_upd upd_i VSS 10f
.ends bident_sine

* The bridges' levels follow the supply parameter vdd of the deck; the bridges stand for the logic's own
* input and output stages, whose transistor share of the current is not in this netlist
* (signoff/pending lists the logic's share of idd_1m).
.model cal_a2d adc_bridge in_low = {0.4*vdd} in_high = {0.6*vdd} rise_delay = 10p fall_delay = 10p
.model cal_d2a dac_bridge out_low = 0 out_high = {vdd} out_undef = {0.5*vdd} t_rise = 200p t_fall = 200p
.model cal_rtl d_cosim simulation = "ivlng" sim_args = [ "$ROOT/build/rtl/cal_ctrl.vvp" ]
