load_sweep: dac6 + filter at code 27, I_TUN 2 uA (about 1 MHz), pin load stepped 0 .. 1 pF a side (design review R2)
* The circuit is filter_ac's; only the pin load changes: 0, 0.25, 0.5, 0.75 and 1 pF per side,
* capacitive (the next stage's gate). The specified load is 0.5 pF, and biquad 3's C1 counts it.
* For each load LL (fF): f0_LL_khz, the bandpass peak; peak_LL_db, the gain at that peak
* (OUTP-OUTN over INP-INN); tone_LL_db, the gain at the 0.5 pF load's peak frequency (the tone the
* code was chosen for), each against the 0.5 pF figure: what a load other than the specified one
* costs in amplitude at a fixed code. Run: make load-sweep (tt), a record, not a row.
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
.param cl=0.5p
clp outp 0 {cl}
cln outn 0 {cl}
.control
set num_threads=1
* the 0.5 pF load first: its peak frequency is the tone
let loads = vector(5)
let loads[0] = 0.5e-12
let loads[1] = 0
let loads[2] = 0.25e-12
let loads[3] = 0.75e-12
let loads[4] = 1e-12
let i = 0
while i < 5
  let c = loads[i]
  alterparam cl = $&c
  reset
  let ll = floor(c*1e15 + 0.5)
  set ll = "$&ll"
  op
  ac dec 200 200k 5Meg
  let g = db(v(outp)-v(outn))
  let gtop = vecmax(g)
  let fpk = vecmax((g ge gtop)*real(frequency))
  if (fpk < 201e3) | (fpk > 4.98e6)
    echo "Error: load_sweep found no bandpass peak at $ll fF"
    quit 1
  end
  let f0_khz = fpk/1e3
  echo "f0_{$ll}_khz = $&f0_khz"
  echo "peak_{$ll}_db = $&gtop"
  * the tone: the 0.5 pF load's peak (variables outlive the plot of each analysis)
  if i = 0
    set ftone = "$&fpk"
  end
  ac lin 1 $ftone $ftone
  let gtn = db(v(outp)-v(outn))
  let gtone = vecmax(gtn)
  if i = 0
    set gref = "$&gtone"
  end
  let rel = gtone - $gref
  echo "tone_{$ll}_db = $&rel"
  destroy all
  let i = i + 1
end
.endc
.end
