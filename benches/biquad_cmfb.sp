biquad_cmfb: CM loop gain and phase margin of both CMFB loops of the drawn biquad 2 (extracted), I_C for I_TUN 0.1 and 5 uA at code 27
* The cell biquad2 (layout/biquad.tcl; signoff simulates its extracted netlist) in the filter's
* place of biquad 2, alone. Each node's loop is broken where its cmfb output (CMOn) meets the gate
* line of the node's OTA sinks (CMGn), with every OTA in place (three on node 1, one on node 2),
* as benches/cmfb.sp does for the six loops of the schematic filter. Loop gain from two AC runs
* (Middlebrook's double injection: a series voltage, then a shunt current at the same point):
*   Tv = -v(CMOn)/v(CMGn),  Ti = -(1 + i_probe)/i_probe,  T = (Tv Ti - 1)/(Tv + Ti + 2).
* The phase margin is 180 deg + phase(T) where |T| falls through 1. Prints each loop's margin as
* pm_n<node>_<lo|hi>_deg and the worst as pm_deg (row biquad_cmfb_pm).
* Around the cell, what the filter gives it, made of kit devices as in the leaves that make it:
*   VBT  ota_in's tail diode, nfet_01v8 8/2, fed one I_B = 5 uA unit (here from the bench's IREF)
*   ICP  dac6's output diode, pfet_01v8_lvt 16/2, carrying I_C = (63 + 27)/75 I_TUN (code 27)
*   VCM  VDD/2 from the bias ladder (gates only), here behind 50 kohm
*   INP/INN  biquad 1's node 1 at rest: VDD/2 behind 100 kohm with 2 pF a side
*   OUTP/OUTN  loaded by the next stage's input, biquad 3's Gm1 gates, 20 fF a side
.param ic=0.111u sel=0 vac=0 iac=0
vdd vdd 0 {vdd}
iref vdd vbt 5u
xmbt vbt vbt 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xmic icp icp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
iic icp 0 {ic}
vcmx vcmx 0 {vdd/2}
rcm vcmx vcm 50k
vic sc 0 {vdd/2}
rsp sc inp 100k
rsn sc inn 100k
cip inp 0 2p
cin inn 0 2p
rcs capsel 0 1k
xdut vdd 0 inp inn outp outn capsel vbt vcm icp ko1 kg1 ko2 kg2 biquad2
clp outp 0 20f
cln outn 0 20f
* probes: vprK from the cmfb output (koK) to the sinks' gates (kgK); iprK pushes into koK.
* Loop K: 1 = node 1 (OUTP/OUTN), 2 = node 2
vpr1 kg1 ko1 dc 0 ac {sel==1 ? vac : 0}
vpr2 kg2 ko2 dc 0 ac {sel==2 ? vac : 0}
ipr1 0 ko1 dc 0 ac {sel==1 ? iac : 0}
ipr2 0 ko2 dc 0 ac {sel==2 ? iac : 0}
.control
set nm = ( n1 n2 )
set lv = ( lo hi )
* I_C = (63 + 27)/75 I_TUN at I_TUN = 0.1 uA and 5 uA
set ics = ( 0.12u 6u )
foreach j 1 2
  alterparam ic=$ics[$j]
  foreach k 1 2
    alterparam sel=$k
    alterparam vac=1
    alterparam iac=0
    reset
    ac dec 20 1k 1G
    set p1 = $curplot
    let tv = -v(ko$k)/v(kg$k)
    alterparam vac=0
    alterparam iac=1
    reset
    ac dec 20 1k 1G
    let iv = i(vpr$k)
* --- measure: loop gain and phase margin (begin)
    let ti = -(1 + iv)/iv
    let tvv = {$p1}.tv
    let tl = (tvv*ti - 1)/(tvv + ti + 2)
    let tdb = db(tl)
    let pmv = 180 + 180/pi*cph(tl)
    meas ac pm_$nm[$k]_$lv[$j]_deg find pmv when tdb=0 cross=1
* --- measure: loop gain and phase margin (end)
    set p2 = $curplot
    setplot const
    let pm_$nm[$k]_$lv[$j]_deg = {$p2}.pm_$nm[$k]_$lv[$j]_deg
    print pm_$nm[$k]_$lv[$j]_deg
    setplot $p2
  end
end
setplot const
* --- measure: worst (begin)
* the smallest of the four margins; a margin missing (its loop gave no crossing) withdraws pm_deg
let pm_deg = 1e9
let n_loops = 0
if pm_n1_lo_deg < pm_deg
  let pm_deg = pm_n1_lo_deg
end
if pm_n1_lo_deg > -1e9
  let n_loops = n_loops + 1
end
if pm_n2_lo_deg < pm_deg
  let pm_deg = pm_n2_lo_deg
end
if pm_n2_lo_deg > -1e9
  let n_loops = n_loops + 1
end
if pm_n1_hi_deg < pm_deg
  let pm_deg = pm_n1_hi_deg
end
if pm_n1_hi_deg > -1e9
  let n_loops = n_loops + 1
end
if pm_n2_hi_deg < pm_deg
  let pm_deg = pm_n2_hi_deg
end
if pm_n2_hi_deg > -1e9
  let n_loops = n_loops + 1
end
if n_loops < 3.5
  echo "Error: biquad_cmfb has fewer than four loop margins"
  unlet pm_deg
end
print pm_deg
* --- measure: worst (end)
.endc
.end
