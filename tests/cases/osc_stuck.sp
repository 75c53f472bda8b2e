osc_stuck: the oscillator with its slope-control latch stuck (a case that the start-up measure must fail)
* The blocks of spice/osc.spice, instanced here one by one, with scc's reset inputs (CPH, CNL) tied to
* VSS instead of the comparators: once RST_N is released the latch can never leave its start state,
* VCP charges to the rail and TONE has no edge. benches/lib/start_time.py must exit non-zero on the
* record this writes (design review R12). Run by tests/test_start_time.py at tt, 1.8 V, 27 C, with a
* header that loads the kit's models, the kit cells and build/xschem/ (the test prepends it).
* Conditions as in benches/osc_start.sp: VDD ramp 0.1 .. 0.6 us, RST_N released at 5 us, I_TUN = 2 uA.

VDD vdd 0 PWL(0 0 0.1u 0 0.6u {vdd})
IREF vdd iref 5u
RIREF vdd iref 1G
xbias vdd 0 iref vbp vh vcm vl bias
IITUN vdd itun 2u
RITUN vdd itun 1G
Vrst rst_s 0 PWL(0 0 5u 0 5.005u {vdd})
xbr rst_s 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

xvi   vdd 0 itun itun_cp iref vbp vh vl isrc isnk itrim itp iti itc vi_t vi_t vi_b vi_b vi_conv
xcph  vdd 0 vcp vh iref cph cmp
xcpl  vdd 0 vl vcp iref cpl cmp
xcnh  vdd 0 vcn vh iref cnh cmp
xcnl  vdd 0 vl vcn iref cnl cmp
* the stuck latch: reset inputs held low (cph and cnl are left unconnected)
xscc  vdd 0 0 cpl cnh 0 rst_n q qb tone scc
xcap  vdd 0 isrc isnk q qb rst_n 0 vh vl vcp vcn capbank
xcm   vdd 0 vcp vcn vh vl iref vbp itrim itp iti itc rst_n osc_cm

xdac itun_cp itun_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtl tone 0 0 vdd vdd tone_l sky130_fd_sc_hd__inv_1

.save v(tone) v(rst_n) v(vdd)
.control
set num_threads=1
tran 2n 9u 0 5n uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata osc_start.txt v(tone) v(rst_n) v(vdd)
.endc
.end
