whole: bident_sine with cal_ctrl in d_cosim (Icarus), from power-up at I_TUN = 2 uA, pin load 0.5 pF a side
* Rows: main_tt (thd_dbc <= -42 at tt), main (amp_mv >= 50), main_logic (code_steps >= 3).
* Needs build/rtl/cal_ctrl.vvp (`make rtl-build`). Sequence (about 1 MHz):
*   0 .. 1 us     VDD ramps from 0 to {vdd}; IREF 5 uA and ITUN 2 uA flow from the start
*   RST_N         low until 2 us: oscillator precharged, logic idle at code 27, DONE = 0
*   2 .. 20 us    the generator runs at the reset code 27: the sine's figures (THD, HD2, HD3,
*                 amplitude) are taken over the last 8 whole periods before START (from about
*                 12 us; the sine is steady from 16 us at tt, 18 us at ss_cold)
*   20 us         START: a 2 us pulse (the logic catches its rising edge)
*   20 .. 84 us   pass 1 of the search: CLR, then codes 0, 4, 8, .. one step each 3 tone ticks
*                 (24 tone periods); code_steps counts the settled changes on the CODE pins.
*                 Code 0 comes 1.25 us after START; its step waits 2 .. 3 ticks (the first tick
*                 falls anywhere), code 4's 3 ticks, each change up to 1 CLK late: the third
*                 change comes at most 1.25 + 48 periods + 2 CLK = 61.4 us after START at 825 kHz
*                 (ss_cold's tone late in the record), so the record ends 64 us after START.
* Time step: at most 5 ns (200 points a period at 1 MHz) and the KLU solver: 10.3 min of CPU at
* tt for a 68 us record, 19.0 / 14.0 / 22.4 min wall for 84 us (tt / ss_cold / ff_hot) in the
* signoff run at 9d4dda2 (the former deck, 2 ns, ran 25.8 min wall at tt in a clean-clone run of
* .ci/run at 05ddbb4). The
* tone's frequency with 5 ns is within 1 % of that with 2 ns (tt and ss_cold, 10 .. 64 us); no row
* of this bench is a frequency.
* Bench inputs come through 1 kohm with 5 ns edges; CLK is 1 MHz; the code pins and DONE each
* drive one kit buffer input (the user's logic). benches/lib/whole_post.py reads whole.txt.

VDD vdd 0 PWL(0 0 1u {vdd})
* IREF and ITUN: bench currents into the pins from their own 3.3 V source (not counted in VDD's current)
VBCH vbch 0 3.3
IIREF vbch iref 5u
IITUN vbch itun 2u
Rsrc_iref vbch iref 100meg
Rsrc_itun vbch itun 100meg

Vclk  clk_s   0 PULSE(0 {vdd} 1.25u 5n 5n 495n 1u)
Vrst  rst_s   0 PWL(0 0 2u 0 2.005u {vdd})
Vst   start_s 0 PWL(0 0 20u 0 20.005u {vdd} 22u {vdd} 22.005u 0)
Vcap  cap_s   0 0
Rclk  clk_s   clk   1k
Rrst  rst_s   rst_n 1k
Rst   start_s start 1k
Rcap  cap_s   capsel 1k

.include $ROOT/spice/osc.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/filter.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/bident_sine.spice

xdut vdd 0 itun iref capsel start rst_n clk outp outn done b0 b1 b2 b3 b4 b5 tone bident_sine

* pin load: 0.5 pF a side (the next stage's gate); one kit buffer input on each logic output
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
xl0 b0 0 0 vdd vdd l0 sky130_fd_sc_hd__buf_2
xl1 b1 0 0 vdd vdd l1 sky130_fd_sc_hd__buf_2
xl2 b2 0 0 vdd vdd l2 sky130_fd_sc_hd__buf_2
xl3 b3 0 0 vdd vdd l3 sky130_fd_sc_hd__buf_2
xl4 b4 0 0 vdd vdd l4 sky130_fd_sc_hd__buf_2
xl5 b5 0 0 vdd vdd l5 sky130_fd_sc_hd__buf_2
xld done 0 0 vdd vdd ld sky130_fd_sc_hd__buf_2

.save v(outp) v(outn) v(start) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(done) v(tone)

.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ten digits: at 84 us a 5-digit time column repeats points 1 ns apart (whole_post refuses it)
set numdgt=15
tran 2n 84u 0 5n
wrdata whole.txt v(outp) v(outn) v(start) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(done) v(tone)
.endc
.end
