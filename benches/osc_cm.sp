osc_cm: phase margin of the oscillator's common-mode loop at I_TUN = 0.1 uA and 5 uA (AC, loop broken at ITRIM)
* Row osc_cm_pm: pm_deg (the worse of the two) >= 55.
* The blocks of spice/osc.spice are instanced one by one (as in that file) so that the loop can be broken
* where it is slow: at the trim current ITRIM, from osc_cm's output (a pfet drain) into vi_conv's sink
* diode. A 0 V source Vprobe closes the loop for the operating point; an AC current Iinj into the diode
* node (Middlebrook's current injection: a high-impedance driver into a low-impedance receiver) gives
* lg = -i_d / i_r, i_d = i(Vprobe) the returned current, i_r = 1 + i_d the diode's.
* The operating point that holds the ramp: the latch is held with Q = 1 (nodeset, RST_N high), so VCP
* takes +I_chg and VCN -I_chg; a 1 GH inductor between VCP and VCN carries that DC, holding the
* differential ramp at its midpoint (VCP = VCN), while the common mode stays free: at DC the loop itself
* sets the sink equal to the source and centres its integrator, as it does on average while the
* oscillator runs. Above 100 Hz the inductor is open (> 0.6 Tohm) and C_o integrates the CM error.
* Loads as in osc_span (ota_in stand-in on VCP/VCN, the DAC diode on ITUN_CP, a kit inverter on TONE).
* The phase margin lines (between pm-begin and pm-end) are those of benches/vi_loop.sp.

.param itun = 0.1u

VDD vdd 0 {vdd}
IREF vdd iref 5u
RIREF vdd iref 1G
xbias vdd 0 iref vbp vh vcm vl bias
IITUN vdd itun {itun}
RITUN vdd itun 1G
Vrst rst_n 0 {vdd}

xvi   vdd 0 itun itun_cp iref vbp vh vl isrc isnk itrim itp iti itc vi_t vi_t vi_b vi_b vi_conv
xcph  vdd 0 vcp vh iref cph cmp
xcpl  vdd 0 vl vcp iref cpl cmp
xcnh  vdd 0 vcn vh iref cnh cmp
xcnl  vdd 0 vl vcn iref cnl cmp
xscc  vdd 0 cph cpl cnh cnl rst_n q qb tone scc
xcap  vdd 0 isrc isnk q qb rst_n 0 vh vl vcp vcn capbank
xcm   vdd 0 vcp vcn vh vl iref vbp itrim_cm itp iti itc rst_n osc_cm
* wire load estimates as in spice/osc.spice
cwvcp  vcp  0 10f
cwvcn  vcn  0 10f
cwsrc  isrc 0 5f
cwsnk  isnk 0 5f
cwq    q    0 5f
cwqb   qb   0 5f
cwtrim itrim 0 3f
cwtp   itp  0 3f
cwti   iti  0 3f
cwtc   itc  0 3f

* the loop break at ITRIM
Vprobe itrim_cm itrim 0
Iinj 0 itrim dc 0 ac 1
* holds the ramp at its midpoint for the operating point
Lhold vcp vcn 1G
.nodeset v(q)=1.8 v(qb)=0

xdac itun_cp itun_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlp vdd vcp lsp 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xln vdd vcn lsn 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Ilsp lsp 0 5u
Ilsn lsn 0 5u
Rls lsp lsn 190k
xtl tone 0 0 vdd vdd tone_l sky130_fd_sc_hd__inv_1

.save i(vprobe) v(vcp) v(vcn) v(q) v(xcm.ctl) v(xcm.fr) v(xcm.m)

.control
set num_threads=1
* pm-init-begin
set worst = 1000
set pm_failed = 0
* pm-init-end
foreach it 0.1u 5u
  alterparam itun = $it
  reset
  op
  let vq = v(q)
  let vcm_op = (v(vcp) + v(vcn))/2
  let ctl_fr = v(xcm.ctl) - v(xcm.fr)
  echo "operating point at I_TUN $it: Q $&vq V, CM $&vcm_op V, ctl - fr $&ctl_fr V"
  ac dec 40 100 100meg
  let lg = -i(vprobe)/(1 + i(vprobe))
  set case = "at I_TUN $it"
* pm-begin: phase margin (deg) of the loop gain lg (the return ratio): the least of 180 + phase over every
* unity-gain crossing. The loop's sign is judged at the sweep's first point against its type there:
* for negative feedback the phase follows the magnitude's slope (Bode: -90 deg per -20 dB/dec), so a
* type-0 loop starts near 0 deg and a live type-2 loop (an integrator and C_o) near -180 deg; an
* inverted loop starts 180 deg away from that and fails. The phase is taken in the turn (k 360 deg)
* that puts its first point within 180 deg of the slope's phase.
  let lg_db = db(lg)
  let lg_ph = 180/pi*cph(lg)
  let pm_f = real(frequency)
  let pm_slope = (lg_db[1] - lg_db[0])/log10(pm_f[1]/pm_f[0])
  let pm_dev = lg_ph[0] - 4.5*pm_slope
  let pm_turn = floor((pm_dev + 180)/360)
  let pm_dev = pm_dev - 360*pm_turn
  if abs(pm_dev) > 90
    set pm_failed = 1
  end
  let pm = 1e9
  let pm_fc = -1
  let pm_nc = 0
  let pm_i = 1
  while pm_i < length(lg_db)
    let pm_a = lg_db[pm_i - 1]
    let pm_b = lg_db[pm_i]
    let pm_x = 0
    if pm_a > 0
      if pm_b <= 0
        let pm_x = 1
      end
    else
      if pm_b > 0
        let pm_x = 1
      end
    end
    if pm_x > 0
      let pm_t = pm_a/(pm_a - pm_b)
      let pm_c = 180 + lg_ph[pm_i - 1] + pm_t*(lg_ph[pm_i] - lg_ph[pm_i - 1]) - 360*pm_turn
      let pm_nc = pm_nc + 1
      if pm_c < pm
        let pm = pm_c
        let pm_fc = pm_f[pm_i - 1]*exp(pm_t*ln(pm_f[pm_i]/pm_f[pm_i - 1]))
      end
    end
    let pm_i = pm_i + 1
  end
  if pm_nc < 1
    set pm_failed = 1
  end
  let pm_fc_mhz = pm_fc/1e6
  echo "loop $case: crossover $&pm_fc_mhz MHz, margin $&pm deg ($&pm_nc unity-gain crossings)"
  if pm < $worst
    set worst = "$&pm"
  end
* pm-end
end
* pm-final-begin
if $pm_failed = 0
  echo "pm_deg = $worst"
else
  echo "phase margin not measured: a loop has no unity-gain crossing or starts inverted"
end
* pm-final-end
.endc
.end
