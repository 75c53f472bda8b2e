v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_in: the ota cell with R_S / g1, biquad 1's input Gm1 (eq. 2, 6).
Its inputs are the oscillator's capacitor nodes, 0.4 VDD .. 0.6 VDD per side: lvt input pair
so that its sources stay >= 0.25 V above VSS at the trough (tails saturated), and the diodes
P1/P2 sit 0.3 V below VDD so that the pair keeps VDS >= 0.2 V at the crest (design review R13).
Its tails run from a local diode (VBP unit into W/L = 8/2) at half the overdrive of the VBN unit;
that diode's gate line VBT is brought out for the tails of the filter's other OTAs.
Its output tail is one DAC unit a side (I_C = I_DAC, half the ota cell's), and its output stage is
the ota cell's at half width (P3/P4, cascodes, sinks and their cascodes on a local VNC), so every
device of it runs at the ota cell's current density: Gm1/Gm2 of biquad 1 (g1) holds over the code (D12).
Current: 4 I_B + 2 I_C + I_X = 25.6 uA at I_C = 2.22 uA (the input tails have their own diode).} -40 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=OUTP}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=VBP}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=ICP}
C {devices/iopin.sym} -400 -360 0 0 {name=p9 lab=VCMFB}
C {devices/iopin.sym} -400 -330 0 0 {name=p10 lab=VBT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB W=8 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VBT}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {W/L = 8/2 lvt: the bias PMOS unit, I_B = 5 uA from VBP into the local tail diode} 40 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNB W=8 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=VBT}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=VBT}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
T {Tail diode, W/L = 8/2: four times the bias unit at the same current, so the tails run at half the overdrive (VDS(sat) ~ 0.1 V): they stay saturated at the triangle trough (design review R13). Its gate line VBT is a port: the tails of the filter's other eleven OTAs mirror it} 40 196 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=M1 W=24 L=0.5 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 lab=D1}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 lab=S1}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 lab=VSS}
T {Input pair, W/L = 24/0.5 lvt: near weak inversion at I_B = 5 uA (2/gm ~ 12 kohm beside R_S); VGS ~ 0.43 V keeps the tails saturated at the triangle trough (at 16/0.5 with the tails on VBT the margin read -16 mV at ss_cold once the triangle's height stopped following VDD); input ~25 fF a side on the oscillator's 2 pF} 40 356 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=M2 W=24 L=0.5 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 lab=D2}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=INN}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 lab=S2}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=VSS}
T {Input pair, matched to M1 (separate instance)} 40 516 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MT1 W=32 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l17 lab=S1}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 lab=VBTI}
C {devices/lab_pin.sym} 20 670 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 lab=VSS}
T {W/L = 32/2 on VBTI (its own 32/2 diode at 5 uA): I_B = 5 uA into side 1 at VDS(sat) ~ 0.06 V, so the tail stays saturated at the triangle trough, whose height no longer follows VDD (VL ~ 0.63 V at ss_cold: on the shared 8/2 line the margin read -16 mV); one tail a side, so R_S alone carries the signal} 40 676 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MT2 W=32 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 lab=S2}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 lab=VBTI}
C {devices/lab_pin.sym} 20 830 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 lab=VSS}
T {I_B = 5 uA into side 2, matched to T1} 40 836 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=RS W=0.69 L=505 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 930 0 1 {name=l25 lab=S1}
C {devices/lab_pin.sym} 0 990 0 1 {name=l26 lab=S2}
C {devices/lab_pin.sym} -20 960 0 0 {name=l27 lab=VSS}
T {R_S / g1, W/L = 0.69/505 res_high_po (~240 kohm): g1 = Gm1/Gm2 sets the filter's gain (eq. 6). With biquad 2 extracted and the ota's R_S at 0.69/260, 0.69/458 gave chain_1m 101 / 119 / 124 mV (ss_cold / tt / ff_hot); 505 scales that by ~0.91, to the middle of the 80 .. 130 mV window} 40 996 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1120 0 0 {name=RY W=0.69 L=46 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 1090 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l29 lab=Y}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 lab=VSS}
T {W/L = 0.69/46, 22 kohm: carries 2 I_B + I_X = 11 uA, drops 0.24 V: the output tail T3/T4 keeps VSD >= 0.2 V up to I_C = 7.8 uA, and the stack below (P3, cascode, output) keeps its headroom} 40 1156 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1280 0 0 {name=MP1 W=100 L=0.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l31 lab=Y}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l32 lab=D1}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l33 lab=D1}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l34 lab=Y}
T {Translinear diode, W/L = 100/0.5 lvt: near weak inversion at I_B +- i (gm/Id ~ 19 at 5 uA); well tied to its source so that n matches P3/P4} 40 1316 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MP2 W=100 L=0.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l35 lab=Y}
C {devices/lab_pin.sym} 480 0 0 0 {name=l36 lab=D2}
C {devices/lab_pin.sym} 520 30 0 1 {name=l37 lab=D2}
C {devices/lab_pin.sym} 520 0 0 1 {name=l38 lab=Y}
T {Translinear diode, matched to P1; gate node pole ~ 60 MHz with P4} 540 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 160 0 0 {name=MP3 W=50 L=0.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 1 {name=l39 lab=S}
C {devices/lab_pin.sym} 480 160 0 0 {name=l40 lab=D1}
C {devices/lab_pin.sym} 520 190 0 1 {name=l41 lab=E1}
C {devices/lab_pin.sym} 520 160 0 1 {name=l42 lab=S}
T {Output pair, W/L = 50/0.5 lvt, half the diodes' width: splits 2 I_C in the ratio (I_B + i)/(I_B - i), so i_out = (I_C/I_B) i (eq. 2); at the ota cell's density (its P3/P4 carry twice the current at 100/0.5), so the translinear error tracks the other OTAs' over the code} 540 196 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 320 0 0 {name=MP4 W=50 L=0.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 290 0 1 {name=l43 lab=S}
C {devices/lab_pin.sym} 480 320 0 0 {name=l44 lab=D2}
C {devices/lab_pin.sym} 520 350 0 1 {name=l45 lab=E2}
C {devices/lab_pin.sym} 520 320 0 1 {name=l46 lab=S}
T {Output pair, matched to P3; well on S for the same slope factor as P1/P2} 540 356 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 480 0 0 {name=MPC3 W=40 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 450 0 1 {name=l47 lab=E1}
C {devices/lab_pin.sym} 480 480 0 0 {name=l48 lab=VC}
C {devices/lab_pin.sym} 520 510 0 1 {name=l49 lab=OUTP}
C {devices/lab_pin.sym} 520 480 0 1 {name=l50 lab=E1}
T {Output cascode, W/L = 40/2 lvt, well on its source: the ota cell's 80/2 at half width (same density): output conductance ~1 % of Gm} 540 516 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 640 0 0 {name=MPC4 W=40 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 610 0 1 {name=l51 lab=E2}
C {devices/lab_pin.sym} 480 640 0 0 {name=l52 lab=VC}
C {devices/lab_pin.sym} 520 670 0 1 {name=l53 lab=OUTN}
C {devices/lab_pin.sym} 520 640 0 1 {name=l54 lab=E2}
T {Output cascode, matched to PC3} 540 676 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 800 0 0 {name=MPX W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 1 {name=l55 lab=Y}
C {devices/lab_pin.sym} 480 800 0 0 {name=l56 lab=VC}
C {devices/lab_pin.sym} 520 830 0 1 {name=l57 lab=VC}
C {devices/lab_pin.sym} 520 800 0 1 {name=l58 lab=Y}
T {Cascode bias diode, W/L = 2/2 lvt, as in the ota cell: P3/P4 keep VSD ~ VSG(PX) - VSG(PC3) ~ 0.2 V} 540 836 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 960 0 0 {name=MNX W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 930 0 1 {name=l59 lab=VC}
C {devices/lab_pin.sym} 480 960 0 0 {name=l60 lab=VBT}
C {devices/lab_pin.sym} 520 990 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 520 960 0 1 {name=l62 lab=VSS}
T {Cascode bias current, W/L = 2/2 on VBT (the 8/2 diode): ~1.2 uA} 540 996 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1120 0 0 {name=MT3 W=16 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1090 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 480 1120 0 0 {name=l64 lab=ICP}
C {devices/lab_pin.sym} 520 1150 0 1 {name=l65 lab=S}
C {devices/lab_pin.sym} 520 1120 0 1 {name=l66 lab=VDD}
T {W/L = 16/2 lvt: one I_C unit from the DAC line ICP (same unit as the DAC diode); W = 16 for VSD(sat) ~ 0.2 V at 7.8 uA} 540 1156 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1280 0 0 {name=MT4 W=16 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 480 1280 0 0 {name=l68 lab=ICP}
C {devices/lab_pin.sym} 520 1310 0 1 {name=l69 lab=S}
C {devices/lab_pin.sym} 520 1280 0 1 {name=l70 lab=VDD}
T {Second I_C unit: the output tail is 2 I_C (separate instance)} 540 1316 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN1 W=1 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l71 lab=F1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l72 lab=VCMFB}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l74 lab=VSS}
T {Output sink, W/L = 1/1: twice the W/L of the node's CMFB diode (0.5/1 at I_DAC/2), so it sinks I_C = I_DAC at balance, at the ota cell's density} 1040 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MN2 W=1 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l75 lab=F2}
C {devices/lab_pin.sym} 980 160 0 0 {name=l76 lab=VCMFB}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l78 lab=VSS}
T {Output sink, matched to N1} 1040 196 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 320 0 0 {name=CWD1 value=5f}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l79 lab=D1}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l80 lab=VSS}
T {wire load estimate, 5 fF} 1040 356 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 480 0 0 {name=CWD2 value=5f}
C {devices/lab_pin.sym} 1000 450 0 1 {name=l81 lab=D2}
C {devices/lab_pin.sym} 1000 510 0 1 {name=l82 lab=VSS}
T {wire load estimate, 5 fF} 1040 516 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 640 0 0 {name=CWOUTP value=5f}
C {devices/lab_pin.sym} 1000 610 0 1 {name=l83 lab=OUTP}
C {devices/lab_pin.sym} 1000 670 0 1 {name=l84 lab=VSS}
T {wire load estimate, 5 fF} 1040 676 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 800 0 0 {name=CWOUTN value=5f}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l85 lab=OUTN}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l86 lab=VSS}
T {wire load estimate, 5 fF} 1040 836 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 960 0 0 {name=CWVC value=5f}
C {devices/lab_pin.sym} 1000 930 0 1 {name=l87 lab=VC}
C {devices/lab_pin.sym} 1000 990 0 1 {name=l88 lab=VSS}
T {wire load estimate, 5 fF} 1040 996 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MPBI W=8 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l102 lab=VBP}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l103 lab=VBTI}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l104 lab=VDD}
T {W/L = 8/2 lvt: a second bias PMOS unit, I_B = 5 uA into the input tails' own diode} 1640 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 160 0 0 {name=MNBI W=32 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l105 lab=VBTI}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l106 lab=VBTI}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l108 lab=VSS}
T {Input tails' diode, W/L = 32/2 at 5 uA: the tails T1/T2 copy it 1:1 at a lower overdrive than the shared VBT line gives} 1640 196 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNC1 W=8 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l109 lab=OUTP}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l110 lab=VNC}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l111 lab=F1}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l112 lab=VSS}
T {Sink cascode, W/L = 8/0.5 on VNC: the ota cell's 16/0.5 at half width} 2140 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=MNC2 W=8 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l113 lab=OUTN}
C {devices/lab_pin.sym} 2080 160 0 0 {name=l114 lab=VNC}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l115 lab=F2}
C {devices/lab_pin.sym} 2120 160 0 1 {name=l116 lab=VSS}
T {Sink cascode, matched to NC1} 2140 196 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 320 0 0 {name=MTV W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 2080 320 0 0 {name=l118 lab=ICP}
C {devices/lab_pin.sym} 2120 350 0 1 {name=l119 lab=VNC}
C {devices/lab_pin.sym} 2120 320 0 1 {name=l120 lab=VDD}
T {W/L = 2/2 lvt on ICP: I_DAC/8 into NV (as in the ota cell)} 2140 356 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 480 0 0 {name=MNV W=0.42 L=16 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l121 lab=VNC}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l122 lab=VNC}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l124 lab=VSS}
T {Cascode bias diode, W/L = 0.42/16 (as in the ota cell; at half the cascodes' current it gives twice the overdrive ratio, so N1 keeps more VDS)} 2140 516 0 0 0.2 0.2 {}
