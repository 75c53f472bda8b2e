* biquad2: schematic of the drawn biquad 2 of bident-sine's filter (layout/biquad.tcl), hand-written.
* It is spice/biquad.spice's `biquad` (Gm1 + biquad_core) with c1w = 30, c1bw = 90, as drawn:
*   - the OTA and CMFB devices of xschem/ota.sch and xschem/cmfb.sch (same sizes; reasons there),
*     without their wire-load capacitors, which the extracted layout replaces (LVS refuses ideal
*     elements, so this netlist is written by hand rather than netlisted by xschem from those leaves);
*   - C1, C2 and the CAPSEL banks from one MIM unit, 12.6 x 12.6 um (0.327 pF), in common centroid:
*     C1 = 4 units a side (635 um2, as a 25.2 x 25.2 square; 1.31 pF), C2 = 2 units (317.5 um2,
*     17.8 x 17.8; 0.65 pF): C1/C2 = 2 exactly in MIM; the banks 52 units (8256 um2, 90.9 x 90.9)
*     and 26 (4128 um2, 64.2 x 64.2). The MIM is smaller than biquad's 30 x 30 and 21 x 21 because the
*     drawn nodes carry about 0.5 pF (node 1) and 0.25 pF (node 2) more than the schematic counts
*     (the banks' bottom plates at CAPSEL = 0, wiring): with it the extracted cell has biquad's f0
*     and Q at tt (docs/notes/layout-biquad2-node-capacitance.md).
* Ports: those of `biquad` (spice/biquad.spice's header gives their meaning and ranges):
*   VDD VSS INP INN OUTP OUTN CAPSEL VBT VCM ICP CMO1 CMG1 CMO2 CMG2
* Node 1 is OUTP/OUTN, node 2 is N2P/N2N.

.subckt biquad2 VDD VSS INP INN OUTP OUTN CAPSEL VBT VCM ICP CMO1 CMG1 CMO2 CMG2
* Gm1: input, +Gm1 Vin into node 1
xgm1 VDD VSS INP INN OUTP OUTN VBT ICP CMG1 biquad2_ota
* Gm2: damping, -Gm2 V1 into node 1 (outputs crossed)
xgm2 VDD VSS OUTP OUTN OUTN OUTP VBT ICP CMG1 biquad2_ota
* Gm3: loop, -Gm3 V2 into node 1
xgm3 VDD VSS N2P N2N OUTN OUTP VBT ICP CMG1 biquad2_ota
* Gm4: loop, +Gm4 V1 into node 2
xgm4 VDD VSS OUTP OUTN N2P N2N VBT ICP CMG2 biquad2_ota
* one CMFB loop a node
xcm1 VDD VSS OUTP OUTN VCM ICP CMO1 biquad2_cmfb
xcm2 VDD VSS N2P N2N VCM ICP CMO2 biquad2_cmfb
* C1 and C2 a side to VSS (top plate on the node)
xc1p OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=12.6 L=12.6 m=4
xc1n OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=12.6 L=12.6 m=4
xc2p N2P VSS sky130_fd_pr__cap_mim_m3_1 W=12.6 L=12.6 m=2
xc2n N2N VSS sky130_fd_pr__cap_mim_m3_1 W=12.6 L=12.6 m=2
* CAPSEL banks, bottom plates switched to VSS by W/L = 4/0.15 NMOS (spice/biquad.spice gives the reason)
xb1p OUTP B1P sky130_fd_pr__cap_mim_m3_1 W=12.6 L=12.6 m=52
xb1n OUTN B1N sky130_fd_pr__cap_mim_m3_1 W=12.6 L=12.6 m=52
xb2p N2P B2P sky130_fd_pr__cap_mim_m3_1 W=12.6 L=12.6 m=26
xb2n N2N B2N sky130_fd_pr__cap_mim_m3_1 W=12.6 L=12.6 m=26
xs1p B1P CAPSEL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1n B1N CAPSEL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2p B2P CAPSEL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2n B2N CAPSEL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* The OTA of xschem/ota.sch (current-division, eq. 2), devices only.
.subckt biquad2_ota VDD VSS INP INN OUTP OUTN VBT ICP VCMFB
* input pair (64/0.5: reason in xschem/ota.sch)
XM1 D1 INP S1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=64 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* input pair, the other side
XM2 D2 INN S2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=64 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* tail, one 5 uA unit a side (mirrors VBT)
XMT1 S1 VBT VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* tail, the other side
XMT2 S2 VBT VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* translinear diode: two 5 x 10/0.5 halves, A B B A with MP2
XMP1 D1 D1 Y Y sky130_fd_pr__pfet_01v8_lvt L=0.5 W=100 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* translinear diode, the other side
XMP2 D2 D2 Y Y sky130_fd_pr__pfet_01v8_lvt L=0.5 W=100 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* output pair: two halves, A B B A with MP4
XMP3 E1 D1 S S sky130_fd_pr__pfet_01v8_lvt L=0.5 W=100 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* output pair, the other side
XMP4 E2 D2 S S sky130_fd_pr__pfet_01v8_lvt L=0.5 W=100 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* output cascode (80/2)
XMPC3 OUTP VC E1 E1 sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* output cascode, the other side
XMPC4 OUTN VC E2 E2 sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* cascode gate: VC = Y - VSG of this diode
XMPX VC VC Y Y sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* the diode's current from VBT
XMNX VC VBT VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* output tail: I_C = 2 I_DAC a half, four DAC units in all (ICP)
XMT3 S ICP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=32 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* output tail, second half
XMT4 S ICP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=32 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* output sink, gate from the node's CMFB (2/1)
XMN1 F1 VCMFB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* output sink, the other side
XMN2 F2 VCMFB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* sink cascode on VNC (16/0.5)
XMNC1 OUTP VNC F1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* the other side
XMNC2 OUTN VNC F2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* R_S between the pair's sources (~125 kohm; reason in xschem/ota.sch); RY from VDD
XRS S2 S1 VSS sky130_fd_pr__res_high_po W=0.69 L=260 mult=1 m=1
XRY Y VDD VSS sky130_fd_pr__res_high_po W=0.69 L=46 mult=1 m=1
* C_S across R_S, two halves in opposite senses (reason in xschem/ota.sch)
XCS1 S1 S2 sky130_fd_pr__cap_mim_m3_1 W=2.83 L=2.83 MF=1 m=1
XCS2 S2 S1 sky130_fd_pr__cap_mim_m3_1 W=2.83 L=2.83 MF=1 m=1
* the sink cascodes' bias: I_DAC/8 from ICP into a 0.42/16 diode (reason in xschem/ota.sch)
XMTV VNC ICP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMNV VNC VNC VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
.ends

* The CMFB loop of one node (xschem/cmfb.sch), devices only.
.subckt biquad2_cmfb VDD VSS OUTP OUTN VCM ICP VCMFB
* tail of the OUTP sense pair, I_DAC/2
XMTA TA ICP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* tail of the OUTN sense pair
XMTB TB ICP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* senses OUTP (near weak inversion: docs/notes/filter-cmfb-headroom.md)
XMPA VSS OUTP TA VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* VCM half of the OUTP pair
XMPB VCMFB VCM TA VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* senses OUTN
XMPC VSS OUTN TB VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* VCM half of the OUTN pair
XMPD VCMFB VCM TB VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
* diode that sets the sinks' gate line (0.5/1: a quarter of the sinks' 2/1)
XMND VCMFB VCMFB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
.ends
