osc_hold: triangle amplitude with the sink current 3 % low, at 10 us and 200 us, I_TUN = 2 uA (about 1 MHz)
* Design review R1: with the sink 1 % under the source, an oscillator without common-mode control walks
* (VCP + VCN)/2 into a threshold within ~50 us. Here the sink is made 3 % low on the bench side and
* osc_cm must hold the amplitude: drift_pct = 100 (A(200 us) / A(10 us) - 1), within +-2 %.
* The blocks of spice/osc.spice are instanced one by one (as in that file) so that the bench can reach
* the charge-steering nodes: a 0 V source Vsrcm reads the source current ISRC, and a bench current
* Fhold = 0.03 i(Vsrcm) flows into the ISNK node, so the sink draws 3 % less from the capacitor nodes
* at any I_chg (no part of the product is changed).
* A(t) is the differential triangle's amplitude, (max - min)/2 of VCP - VCN over the two periods
* before t (mV). RST_N is released at 1 us; loads as in osc_span.
* Also printed: trim_pct, osc_cm's trim current at 200 us in % of the source current, and trim_top_pct,
* the top of its range (the tails ITP + ITI that it copies), read through 0 V probes in its lines.
* Maximum step 2 ns (a 500th of the period) with chgtol = 1e-16 C, as spice/osc.spice sets for every deck
* that includes it (this one instances the blocks one by one): docs/notes/osc-latch-timestep.md.
.option chgtol=1e-16

VDD vdd 0 {vdd}
IREF vdd iref 5u
RIREF vdd iref 1G
xbias vdd 0 iref vbp vh vcm vl bias
IITUN vdd itun 2u
RITUN vdd itun 1G
Vrst rst_s 0 PWL(0 0 1u 0 1.005u {vdd})
xbr rst_s 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

xvi   vdd 0 itun itun_cp iref vbp vh vl isrc_vi isnk itrim itp iti itc vi_t vi_t vi_b vi_b vi_conv
xcph  vdd 0 vcp vh iref cph cmp
xcpl  vdd 0 vl vcp iref cpl cmp
xcnh  vdd 0 vcn vh iref cnh cmp
xcnl  vdd 0 vl vcn iref cnl cmp
xscc  vdd 0 cph cpl cnh cnl rst_n q qb tone scc
xcap  vdd 0 isrc isnk q qb rst_n 0 vh vl vcp vcn capbank
xcm   vdd 0 vcp vcn vh vl iref vbp itrim_cm itp_cm iti_cm itc rst_n osc_cm
* probes (0 V) of the trim and of the two tails that bound it
Vptr itrim_cm itrim 0
Vptp itp_cm itp 0
Vpti iti_cm iti 0
* wire load estimates as in spice/osc.spice
cwvcp  vcp  0 10f
cwvcn  vcn  0 10f
cwsrc  isrc 0 5f
cwsnk  isnk 0 5f
cwq    q    0 5f
cwqb   qb   0 5f
cwcph  cph  0 2f
cwcpl  cpl  0 2f
cwcnh  cnh  0 2f
cwcnl  cnl  0 2f
cwtrim itrim 0 3f
cwtp   itp  0 3f
cwti   iti  0 3f
cwtc   itc  0 3f

* the bench-side imbalance: 3 % of the source current pushed into the sink node
Vsrcm isrc_vi isrc 0
Fhold 0 isnk Vsrcm 0.03

xdac itun_cp itun_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlp vdd vcp lsp 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xln vdd vcn lsn 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Ilsp lsp 0 5u
Ilsn lsn 0 5u
Rls lsp lsn 190k
xtl tone 0 0 vdd vdd tone_l sky130_fd_sc_hd__inv_1

.save v(vcp) v(vcn) v(tone) i(vsrcm) i(vptr) i(vptp) i(vpti)

.control
set num_threads=1
tran 2n 200u 0 2n
let vd = v(vcp) - v(vcn)
meas tran a10max max vd from=8u to=10u > /dev/null
meas tran a10min min vd from=8u to=10u > /dev/null
meas tran a200max max vd from=198u to=200u > /dev/null
meas tran a200min min vd from=198u to=200u > /dev/null
let a10 = 1000*(a10max - a10min)/2
let a200 = 1000*(a200max - a200min)/2
let drift = 100*(a200/a10 - 1)
echo "amp_10us_mv = $&a10"
echo "amp_200us_mv = $&a200"
echo "drift_pct = $&drift"
* the common-mode trim over the last 2 us, in % of the source current: where it sits and its top
* (osc_cm's trim is a copy of the tails' steered currents, so it spans 0 .. ITP + ITI)
meas tran isrc_avg avg i(vsrcm) from=198u to=200u > /dev/null
meas tran itrim_avg avg i(vptr) from=198u to=200u > /dev/null
meas tran itp_avg avg i(vptp) from=198u to=200u > /dev/null
meas tran iti_avg avg i(vpti) from=198u to=200u > /dev/null
let trim_pct = 100*itrim_avg/isrc_avg
let trim_top_pct = 100*(itp_avg + iti_avg)/isrc_avg
echo "trim_pct = $&trim_pct"
echo "trim_top_pct = $&trim_top_pct"
.endc
.end
