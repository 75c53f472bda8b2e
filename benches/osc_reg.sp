osc_reg: regularity of the oscillator's periods beside its neighbours, code stepped 27 -> 0 -> 63, at I_TUN = 2 uA and 0.4 uA
* Row osc_irregular: irregular_periods (periods more than 5 % off the mean, both records) = 0
* (design review D1). benches/lib/periods.py (post) reads osc_reg_2u.txt and osc_reg_0p4u.txt.
* The blocks on their real lines as in spice/core.spice: bias (IREF, VBP, VH/VCM/VL), osc, dac6 fed
* by the oscillator's copy ITUN_CP, pkdet on IREF/VBP/VCM, the logic's lines through kit buffers
* (code, CLR, TRACK, FCLR, UPD) and the core's wire load estimates. The filter is not here: the DAC's
* line ICP drives a stand-in of the OTA and CMFB tails' gates (pfet_01v8_lvt 16/2, 24 units, the
* OTAs' I_C unit), and pkdet's inputs take a bench sine at VDD/2 (+-50 mV a side, 10 kohm source)
* at about the tone's frequency, as the filter's output would carry.
* Sequence, in units of the expected tone period P (1 us at 2 uA, 5 us at 0.4 uA; tscale = P/1 us):
*   0 .. 1 P     RST_N low (precharge), code 27, detector idle (CLR 0, TRACK 1, FCLR 1, UPD 0)
*   12 P         code 27 -> 0 and CLR high for 2 P (the search's first step)
*   15 P         FCLR low (compare); 20 P UPD high for 1 P; 21 P FCLR high
*   28 P         code 0 -> 63 and CLR high for 2 P; 31 P FCLR low; 36 P UPD high for 1 P; 37 P FCLR high
*   the record ends at 64 P: at least 40 periods after start-up at every corner (ss_cold runs ~30 %
*   slow), with both code steps in it
* Loads as in osc_span: ota_in's input pair stand-in on VCP/VCN, a kit inverter on TONE; HIT drives
* a kit buffer (the logic's input). Bench inputs come through 1 kohm with 5 ns edges; IREF and ITUN
* are bench currents with a 100 Mohm, 1 pF source, as in benches/chain.py.
* Maximum step 1 ns at 2 uA and 5 ns at 0.4 uA: under a 600th of the fastest corner's period (ff_hot:
* 0.76 us and 2.96 us), the e-fold time of a comparator's output as it overtakes its sink, with
* spice/osc.spice's chgtol = 1e-16 C. Coarser steps (a 250th, a 300th of the period) gave runt TONE bursts
* that are the simulator's, not the circuit's (docs/notes/osc-latch-timestep.md).

.param itun = 2u
.param tscale = 1
.param fsin = 1meg

VDD vdd 0 {vdd}
IIREF vdd iref_pin 5u
RIREF iref_pin 0 100meg
CIREF iref_pin 0 1p
IITUN vdd itun_pin {itun}
RITUN itun_pin 0 100meg
CITUN itun_pin 0 1p

* RST_N through a kit buffer (as the logic drives it)
Vrst rst_s 0 PWL(0 0 {tscale*1u} 0 {tscale*1u+5n} {vdd})
Rrst rst_s rst_b 1k
xbr rst_b 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
Vcapsel capsel 0 0

* code bits: 27 = 011011, 0, 63 (steps at 12 P and 28 P)
.param t1 = {tscale*12u}
.param t2 = {tscale*28u}
Vc0 c0_s 0 PWL(0 {vdd} {t1} {vdd} {t1+5n} 0 {t2} 0 {t2+5n} {vdd})
Vc1 c1_s 0 PWL(0 {vdd} {t1} {vdd} {t1+5n} 0 {t2} 0 {t2+5n} {vdd})
Vc2 c2_s 0 PWL(0 0 {t2} 0 {t2+5n} {vdd})
Vc3 c3_s 0 PWL(0 {vdd} {t1} {vdd} {t1+5n} 0 {t2} 0 {t2+5n} {vdd})
Vc4 c4_s 0 PWL(0 {vdd} {t1} {vdd} {t1+5n} 0 {t2} 0 {t2+5n} {vdd})
Vc5 c5_s 0 PWL(0 0 {t2} 0 {t2+5n} {vdd})
Vclr clr_s 0 PWL(0 0 {t1} 0 {t1+5n} {vdd} {t1+tscale*2u} {vdd} {t1+tscale*2u+5n} 0
+ {t2} 0 {t2+5n} {vdd} {t2+tscale*2u} {vdd} {t2+tscale*2u+5n} 0)
Vtrk trk_s 0 {vdd}
Vfcl fcl_s 0 PWL(0 {vdd} {t1+tscale*3u} {vdd} {t1+tscale*3u+5n} 0 {t1+tscale*9u} 0 {t1+tscale*9u+5n} {vdd}
+ {t2+tscale*3u} {vdd} {t2+tscale*3u+5n} 0 {t2+tscale*9u} 0 {t2+tscale*9u+5n} {vdd})
Vupd upd_s 0 PWL(0 0 {t1+tscale*8u} 0 {t1+tscale*8u+5n} {vdd} {t1+tscale*9u} {vdd} {t1+tscale*9u+5n} 0
+ {t2+tscale*8u} 0 {t2+tscale*8u+5n} {vdd} {t2+tscale*9u} {vdd} {t2+tscale*9u+5n} 0)
Rc0 c0_s ci0 1k
Rc1 c1_s ci1 1k
Rc2 c2_s ci2 1k
Rc3 c3_s ci3 1k
Rc4 c4_s ci4 1k
Rc5 c5_s ci5 1k
Rclr clr_s clr_i 1k
Rtrk trk_s trk_i 1k
Rfcl fcl_s fcl_i 1k
Rupd upd_s upd_i 1k

* the blocks, in the order of spice/core.spice
.include $ROOT/spice/osc.spice
xbias vdd 0 iref_pin vbp vh vcm vl bias
xosc  vdd 0 itun_pin itun_cp rst_n capsel iref_pin vbp vh vcm vl vcp vcn tone osc
xdac  vdd 0 itun_cp b0 b1 b2 b3 b4 b5 icp dac6
xpkd  vdd 0 pinp pinn clr track fclr upd hit iref_pin vbp vcm pkdet
xbc0 ci0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbc1 ci1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbc2 ci2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbc3 ci3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbc4 ci4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xbc5 ci5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
xbclr clr_i 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
xbtrk trk_i 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xbfcl fcl_i 0 0 vdd vdd fclr sky130_fd_sc_hd__buf_2
xbupd upd_i 0 0 vdd vdd upd sky130_fd_sc_hd__buf_2
* wire load estimates of the lines between blocks, as in spice/core.spice
cw_iref iref_pin 0 20f
cw_vbp  vbp  0 20f
cw_vcm  vcm  0 20f
cw_icp  icp  0 30f
cw_itcp itun_cp 0 10f

* stand-in for the filter on ICP: the OTA and CMFB tails' gates (24 units of the I_C unit)
xicl icpl icp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=24
Vicl icpl 0 0
* pkdet's input: the sine the filter would give, ~100 mV peak differential about VDD/2
Vsp sp 0 SIN({vdd/2} 50m {fsin})
Vsn sn 0 SIN({vdd/2} -50m {fsin})
Rsp sp pinp 10k
Rsn sn pinn 10k
Cpinp pinp 0 0.5p
Cpinn pinn 0 0.5p
xhl hit 0 0 vdd vdd hit_l sky130_fd_sc_hd__buf_2
* ota_in input stand-in on VCP/VCN and the logic's input on TONE (as osc_span)
xlp vdd vcp lsp 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xln vdd vcn lsn 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Ilsp lsp 0 5u
Ilsn lsn 0 5u
Rls lsp lsn 190k
xtl tone 0 0 vdd vdd tone_l sky130_fd_sc_hd__inv_1

.save v(tone) v(rst_n) v(vdd) v(vcp) v(vcn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* --- I_TUN = 2 uA: about 1 MHz
alterparam itun = 2u
alterparam tscale = 1
alterparam fsin = 1meg
reset
tran 1n 64u 0 1n
wrdata osc_reg_2u.txt v(tone) v(rst_n) v(vdd)
wrdata osc_reg_2u_nodes.txt v(vcp) v(vcn)
destroy all
* --- I_TUN = 0.4 uA: about 200 kHz
alterparam itun = 0.4u
alterparam tscale = 5
alterparam fsin = 200k
reset
tran 5n 320u 0 5n
wrdata osc_reg_0p4u.txt v(tone) v(rst_n) v(vdd)
wrdata osc_reg_0p4u_nodes.txt v(vcp) v(vcn)
.endc
.end
