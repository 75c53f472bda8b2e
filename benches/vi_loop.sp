vi_loop: phase margin of vi_conv's two amplifier loops at I_TUN = 0.1 uA and 5 uA (AC, loop broken at a gate)
* Row vi_pm: pm_deg (the worst of the four loop-and-current cases) >= 55.
* vi_conv alone with the shared bias; its current outputs drive bench sources at the levels they see
* in the oscillator (ISRC/ISNK at VCM, the mid-ramp of the capacitor nodes; the osc_cm tails at 1 V).
* Each amplifier loop is broken at its sense gate: vi_conv brings the sense inputs out (TFB, BFB, tied
* to T, B in spice/osc.spice). A 0 V source with AC 1 between T and TFB (Middlebrook's voltage injection)
* measures loop 1, lg = -v(T)/v(TFB), with loop 2 closed by a 0 V source; then loop 2 the same way.
* Voltage injection alone is exact here up to well past crossover: the receiving side is a MOSFET gate
* (a few fF, > 100x the driving node's impedance below 10 MHz).
* The phase margin lines (between pm-begin and pm-end) are those of benches/osc_cm.sp and of the
* test deck tests/cases/osc_pm_two_pole.sp (tests/test_osc_pm.py checks them on a known loop).
* Headroom (design review D3): at each I_TUN an operating point gives, for each amplifier, the smallest
* VDS - VDSAT (magnitudes) of the devices on its output node and of the output device it drives:
*   vi_a1_rail_mv  amplifier 1: MA1LO (pfet load), MA1N (input, output side), MPR1A (the pfet source into T)
*   vi_a2_rail_mv  amplifier 2: MA2LO (nfet load), MA2N (input, output side), MNFB (the nfet sink from B)
* the smaller of the two I_TUN. A negative margin is a railed amplifier: then no phase margin is
* printed (a loop gain taken on a railed amplifier says nothing about the loop in use).

.param itun = 0.1u

VDD vdd 0 {vdd}
IREF vdd iref 5u
RIREF vdd iref 1G
xbias vdd 0 iref vbp vh vcm vl bias
IITUN vdd itun {itun}
RITUN vdd itun 1G
xvi vdd 0 itun itun_cp iref vbp vh vl isrc isnk itrim itp iti itc t tfb b bfb vi_conv
xdac itun_cp itun_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Esrc vsrc 0 vcm 0 1
Vsrc isrc vsrc 0
Vsnk isnk vsrc 0
Vtp itp 0 1
Vti iti 0 1
Vtc itc 0 1
* loop probes: Vp1 breaks loop 1, Vp2 loop 2 (each AC 1 in its own run)
Vp1 tfb t dc 0 ac 0
Vp2 bfb b dc 0 ac 0

.save v(t) v(tfb) v(b) v(bfb)

.control
set num_threads=1
* rail margins (mV), the worse of the two I_TUN
let a1_mv = 1e9
let a2_mv = 1e9
foreach it 0.1u 5u
  alterparam itun = $it
  reset
  op
  let m_a1lo = abs(@m.xvi.xma1lo.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xvi.xma1lo.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_a1n = abs(@m.xvi.xma1n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xvi.xma1n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let m_pr1 = abs(@m.xvi.xmpr1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xvi.xmpr1a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_a2lo = abs(@m.xvi.xma2lo.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xvi.xma2lo.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let m_a2n = abs(@m.xvi.xma2n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xvi.xma2n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_nfb = abs(@m.xvi.xmnfb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xvi.xmnfb.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "rails at I_TUN $it: MA1LO $&m_a1lo MA1N $&m_a1n MPR1A $&m_pr1 MA2LO $&m_a2lo MA2N $&m_a2n MNFB $&m_nfb V"
  let a1_mv = min(a1_mv, 1000*min(m_a1lo, min(m_a1n, m_pr1)))
  let a2_mv = min(a2_mv, 1000*min(m_a2lo, min(m_a2n, m_nfb)))
end
echo "vi_a1_rail_mv = $&a1_mv"
echo "vi_a2_rail_mv = $&a2_mv"
if a1_mv < 0 or a2_mv < 0
  echo "phase margin not measured: an amplifier is railed (margin under 0 mV)"
  quit 1
end
* pm-init-begin
set worst = 1000
set pm_failed = 0
* pm-init-end
foreach it 0.1u 5u
  alterparam itun = $it
  reset
  foreach lp 1 2
    set case = "$lp at I_TUN $it"
    if $lp = 1
      alter vp1 ac = 1
      alter vp2 ac = 0
    else
      alter vp1 ac = 0
      alter vp2 ac = 1
    end
    ac dec 40 10 1g
    if $lp = 1
      let lg = -v(t)/v(tfb)
    else
      let lg = -v(b)/v(bfb)
    end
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
