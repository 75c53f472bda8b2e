ota_lin: one ota, +-150 mV differential sine at 1 MHz, I_C = 2.22 uA (I_TUN 2 uA, code 27), outputs held at VDD/2, typical supply
* Gm is the short-circuit output current per side over half the differential input (eq. 2):
* the outputs sit on bench sources at VDD/2 (an integrating node at its common mode), with
* the node's cmfb cell in place. Prints hd3_dbc (third harmonic of the output current, over
* three whole periods), gm_us, and gm_ratio_eq2 = Gm over eq. (2) with R_S = 100 kohm.
.param ic=2.22u ib=5u rs=100k fin=1e6 vpk=0.15
.csparam ic={ic} ib={ib} rs={rs} fin={fin} vpk={vpk}
.options reltol=1e-5
vdd vdd 0 {vdd}
iref vdd iref 5u
xbias vdd 0 iref vbp vh vcm vl bias
* VBT: the tail line, as ota_in makes it: a 5 uA PMOS unit on VBP into an nfet_01v8 8/2 diode
xpb vbt vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb vbt vbt 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* I_C: the DAC's output diode (W/L = 16/2 lvt, as in dac6) fed with a k I_TUN = 2.22 uA
iic icp 0 {ic}
xicp icp icp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* input: +-75 mV a side about VDD/2, behind 1 kohm
vip sp 0 dc {vdd/2} sin({vdd/2} {vpk/2} {fin})
vin sn 0 dc {vdd/2} sin({vdd/2} {-vpk/2} {fin})
rsp sp inp 1k
rsn sn inn 1k
xota vdd 0 inp inn op on vbt icp vcmfb ota
xcm vdd 0 op on vcm icp vcmfb cmfb
vop op 0 {vdd/2}
von on 0 {vdd/2}
.save i(vop) i(von)
.control
tran 1n 5u 2u
* output current a side, positive out of the OTA into OUTP
let idf = (i(vop)-i(von))/2
* --- measure: harmonics over whole periods (begin)
linearize idf
let t = time - time[0]
let np = length(t) - 1
let x = idf[0,np-1]
let tt = t[0,np-1]
let w = 2*pi*fin
let c1 = 2*mean(x*cos(w*tt))
let s1 = 2*mean(x*sin(w*tt))
let c2 = 2*mean(x*cos(2*w*tt))
let s2 = 2*mean(x*sin(2*w*tt))
let c3 = 2*mean(x*cos(3*w*tt))
let s3 = 2*mean(x*sin(3*w*tt))
let a1 = sqrt(c1*c1 + s1*s1)
let a2 = sqrt(c2*c2 + s2*s2)
let a3 = sqrt(c3*c3 + s3*s3)
let hd2_dbc = 20*log10(a2/(a1 + 1e-30) + 1e-15)
let hd3_dbc = 20*log10(a3/(a1 + 1e-30))
let gm_us = a1/(vpk/2)*1e6
* no fundamental: the figures are withdrawn, so the run gives no value
if a1 < 1e-15
  echo "Error: ota_lin found no fundamental in the output current"
  unlet hd2_dbc hd3_dbc gm_us
end
* --- measure: harmonics over whole periods (end)
let gm_ratio_eq2 = gm_us*1e-6/(2*(ic/ib)/rs)
print hd2_dbc hd3_dbc gm_us gm_ratio_eq2
.endc
.end
