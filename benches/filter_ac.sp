filter_ac: dac6 + filter + 0.5 pF a side pin load, AC from INP/INN; code and I_TUN as params (default code 27, I_TUN 2 uA)
* Prints f0_khz (the bandpass peak at OUTP-OUTN), gain_db at f0 (OUTP-OUTN over INP-INN) and
* f0_ratio_eq5 = f0 over eq. (5)'s prediction f0 = 0.9 a k f_osc, f_osc = I_TUN/(2 I_B R1 C_o)
* (design review R11), plus the supply current of the filter and of the DAC at the operating point.
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/filter.spice
.param code=27 itun=2u
.param a_dac=1.20 ib=5u r1=100k co=2p
.csparam code={code} itun={itun} a_dac={a_dac} ib={ib} r1={r1} co={co}
* supplies: one 0 V ammeter a block
vdd vdd 0 {vdd}
vdf vddf vdd 0
vdd6 vddd vdd 0
* IREF (5 uA into the pin) and the shared bias
iref vdd iref 5u
xbias vdd 0 iref vbp vh vcm vl bias
* I_TUN: the oscillator's sink stands in as a current source from ITUN_CP to VSS
iitun itun_cp 0 {itun}
* the code, through kit buffers as at the top level (inputs behind 1 kohm)
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
vc0 c0 0 {b0*vdd}
vc1 c1 0 {b1*vdd}
vc2 c2 0 {b2*vdd}
vc3 c3 0 {b3*vdd}
vc4 c4 0 {b4*vdd}
vc5 c5 0 {b5*vdd}
rc0 c0 a0 1k
rc1 c1 a1 1k
rc2 c2 a2 1k
rc3 c3 a3 1k
rc4 c4 a4 1k
rc5 c5 a5 1k
xbuf0 a0 0 0 vdd vdd bit0 sky130_fd_sc_hd__buf_2
xbuf1 a1 0 0 vdd vdd bit1 sky130_fd_sc_hd__buf_2
xbuf2 a2 0 0 vdd vdd bit2 sky130_fd_sc_hd__buf_2
xbuf3 a3 0 0 vdd vdd bit3 sky130_fd_sc_hd__buf_2
xbuf4 a4 0 0 vdd vdd bit4 sky130_fd_sc_hd__buf_2
xbuf5 a5 0 0 vdd vdd bit5 sky130_fd_sc_hd__buf_2
xdac vddd 0 itun_cp bit0 bit1 bit2 bit3 bit4 bit5 icp dac6
* CAPSEL = 0 through 1 kohm
rcs capsel 0 1k
* input: differential AC about VDD/2 behind 1 kohm, with the oscillator's C_o = 2 pF a side
vip sp 0 dc {vdd/2} ac 0.5
vin sn 0 dc {vdd/2} ac -0.5
rsp sp inp 1k
rsn sn inn 1k
cop inp 0 2p
con inn 0 2p
xf vddf 0 inp inn outp outn capsel iref vbp vcm icp filter
* pin load: the next stage's gate, 0.5 pF a side
clp outp 0 0.5p
cln outn 0 0.5p
.control
* last resort of the operating point, after Newton, gmin and source stepping: ngspice's transient
* from every node at 0 V with the supply on, run for 1 ms (ten times the filter's power-up at
* 0.1 uA) in place of its default 10 us, which ended the power-up before dac6's lines had settled
* and left the filter unbiased (design review D18, docs/notes/filter-dead-op.md)
optran 1 1 1 1u 1m 0
op
let idd_filter_ua = -i(vdf)*1e6
let idd_dac_ua = -i(vdd6)*1e6
print idd_filter_ua idd_dac_ua
* --- measure: bandpass peak (begin)
ac dec 100 20k 20Meg
let peak_ok = 1
let g = db(v(outp)-v(outn))
let gtop = vecmax(g)
let fpk = vecmax((g ge gtop)*real(frequency))
if fpk < 20.5e3
  let peak_ok = 0
end
if fpk > 19.5e6
  let peak_ok = 0
end
set peak_ok = "$&peak_ok"

let f1 = fpk*0.93
let f2 = fpk*1.07
set f1 = "$&f1"
set f2 = "$&f2"
ac lin 281 $f1 $f2
let g = db(v(outp)-v(outn))
let gain_db = vecmax(g)
let fpeak = vecmax((g ge gain_db)*real(frequency))
let peak_ok = $peak_ok
if fpeak < $f1*1.0005
  let peak_ok = 0
end
if fpeak > $f2*0.9995
  let peak_ok = 0
end
let f0_khz = fpeak/1e3
* no peak inside the sweeps, or a peak under -30 dB (no working operating point; the working
* filter gives about -9 dB): the figures are withdrawn, so the run gives no value
if peak_ok < 0.5
  echo "Error: filter_ac found no bandpass peak inside its sweeps"
  unlet f0_khz gain_db fpeak
else
  if gain_db < -30
    echo "Error: filter_ac's peak is under -30 dB: no working operating point"
    unlet f0_khz gain_db fpeak
  end
end
* --- measure: bandpass peak (end)
let k = 0.7 + 0.7*code/63
let f0_eq5 = 0.9*a_dac*k*itun/(2*ib*r1*co)
let f0_ratio_eq5 = fpeak/f0_eq5
print f0_khz gain_db f0_ratio_eq5
.endc
.end
