osc_span: oscillator tuning span, f at I_TUN = 0.1 uA and 5 uA, CAPSEL = 0, loaded by ota_in's input pair
* Rows: osc_span_low (f_low_khz <= 100), osc_span_high (f_high_khz >= 1000), osc_2m (stretch, >= 2000 at tt).
* The oscillator from reset: RST_N released at 1 us through a kit buffer (5 ns edge), then the
* frequency is taken over whole periods of TONE (rising edges at VDD/2), after the first ones:
* rises 2 .. 5 at 0.1 uA (3 periods), rises 3 .. 13 at 5 uA (10 periods, inside a 10 us record: at ss_cold
* the 13th rise comes near 8 us).
* Load: VCP/VCN drive a stand-in for ota_in's input: its lvt pair (W/L = 8/1), one 5 uA tail a side,
* R_S = 190 kohm between the sources, drains at VDD (the stand-in is used so that this bench does not
* move with the filter cell's internals; its input devices are those of ota_in). TONE drives a kit
* inverter (the calibration logic's input). ITUN_CP drives the DAC's input diode (pfet_01v8_lvt 8/2).
* ITUN and IREF are current sources with 1 Gohm source resistance.

.param itun = 0.1u

VDD vdd 0 {vdd}
IREF vdd iref 5u
RIREF vdd iref 1G
xbias vdd 0 iref vbp vh vcm vl bias

IITUN vdd itun {itun}
RITUN vdd itun 1G
Vrst rst_s 0 PWL(0 0 1u 0 1.005u {vdd})
xbr rst_s 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
Vcapsel capsel 0 0

.include $ROOT/spice/osc.spice
xdut vdd 0 itun itun_cp rst_n capsel iref vbp vh vcm vl vcp vcn tone osc

* DAC input diode on ITUN_CP
xdac itun_cp itun_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ota_in input stand-in
xlp vdd vcp lsp 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xln vdd vcn lsn 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Ilsp lsp 0 5u
Ilsn lsn 0 5u
Rls lsp lsn 190k
* TONE load: the logic's input
xtl tone 0 0 vdd vdd tone_l sky130_fd_sc_hd__inv_1

.save v(tone) v(vcp) v(vcn) v(vdd)

.control
set num_threads=1
* --- I_TUN = 0.1 uA: about 50 kHz expected (eq. 1)
alterparam itun = 0.1u
reset
tran 5n 130u 0 5n
let vth = 0.5 * v(vdd)[0]
meas tran tl2 when v(tone)=vth rise=2 > /dev/null
meas tran tl3 when v(tone)=vth rise=3 > /dev/null
meas tran tl4 when v(tone)=vth rise=4 > /dev/null
meas tran tl5 when v(tone)=vth rise=5 > /dev/null
* each period must be within 10 % of the mean: a runt TONE edge (latch chatter) fails the run
let plo = vector(3)
let plo[0] = tl3 - tl2
let plo[1] = tl4 - tl3
let plo[2] = tl5 - tl4
let plom = mean(plo)
let flo = 3 / (tl5 - tl2) / 1e3
set lowok = 1
if (maximum(plo) > 1.1 * plom) | (minimum(plo) < 0.9 * plom)
  echo "osc_span low: unequal TONE periods (chatter); f_low_khz is not printed, so the row fails"
  print plo
  set lowok = 0
end
set f_low = "$&flo"
* --- I_TUN = 5 uA: about 2.5 MHz expected (eq. 1)
alterparam itun = 5u
reset
tran 1n 10u 0 1n
let vth = 0.5 * v(vdd)[0]
meas tran th3 when v(tone)=vth rise=3 > /dev/null
meas tran th13 when v(tone)=vth rise=13 > /dev/null
meas tran th8 when v(tone)=vth rise=8 > /dev/null
let fhi = 10 / (th13 - th3) / 1e3
let fh1 = 5 / (th8 - th3) / 1e3
let fh2 = 5 / (th13 - th8) / 1e3
set highok = 1
if (abs(fh1 - fh2) > 0.1 * fhi)
  echo "osc_span high: unequal TONE periods (chatter); f_high_khz is not printed, so the row fails"
  set highok = 0
end
* a variable, not a vector: it must outlive the first transient's plot
if $lowok = 1
  echo "f_low_khz = $f_low"
end
if $highok = 1
  echo "f_high_khz = $&fhi"
end
.endc
.end
