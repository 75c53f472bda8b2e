v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac6: binary-weighted 6-bit current DAC of eq. (4): I_C = a k I_TUN, k = 0.7 + 0.7 code/63, a = 1.20.
ITUN_CP is sourced by the PMOS diode MPIN (the oscillator sinks I_TUN there); MPCP copies it into
the NMOS diode array MND (75 units). The output branch holds 63 fixed units (k = 0.7) and 2^j units
for bit j, each bit behind an NMOS switch driven by B0..B5 (CMOS, from kit buffers): I_C =
(63 + code)/75 I_TUN = 1.20 (0.7 + 0.7 code/63) I_TUN (a = 1.20, not the plan's 1.11: with 81 units the
reference code sat at 34, not 27, at 1 MHz at tt; docs/notes/filter-ref-code-centre.md). Each array is one instance of its unit with mult = N
(the kit's mismatch falls as 1/sqrt(mult), as for N units; one instance, not N, for the simulator:
docs/notes/bench-op-cost.md). I_C sinks from the PMOS diode MPC, whose gate ICP is the line of every OTA and CMFB tail.
A cascode (MNCAS, biased by MPCB/MNCB1/MNCB2) holds the unit drains at the array's VDS.
Current: 3 I_TUN + I_C = 8.4 uA at I_TUN = 2 uA, code 27.} -40 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=ITUN_CP}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=B0}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=B1}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=B2}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=B3}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=B4}
C {devices/iopin.sym} -400 -360 0 0 {name=p9 lab=B5}
C {devices/iopin.sym} -400 -330 0 0 {name=p10 lab=ICP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPIN W=16 L=4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ITUN_CP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=PIN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {Input diode, W/L = 16/4 lvt, lower half of a composite under MPINC: sources I_TUN 0.1 .. 5 uA; L = 4 for matching} 40 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MPCP W=16 L=4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=ITUN_CP}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=PCP}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=VDD}
T {1:1 copy of I_TUN into the NMOS array, lower half of a composite under MPCPC: its drain PCP sits where MPIN's PIN does, whatever VN does} 40 196 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MND W=2 L=4 nf=1 mult=75 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 lab=VN}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=VN}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 lab=VSS}
T {Diode array, 75 units W/L = 2/4 (one instance, mult = 75): unit current I_TUN/75 (1.3 .. 67 nA, weak inversion); WL = 8 um2 for matching} 40 356 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MU W=2 L=4 nf=1 mult=63 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 lab=DF}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=VN}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=VSS}
T {Fixed part, 63 units (one instance, mult = 63): k = 0.7 at code 0 (a k = 63/75 = 0.84)} 40 516 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MSF W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l17 lab=CX}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 20 670 0 1 {name=l19 lab=DF}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 lab=VSS}
T {Always-on switch, as the bit switches, so that every unit sees the same drain drop} 40 676 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MB0 W=2 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 lab=DB0}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 lab=VN}
C {devices/lab_pin.sym} 20 830 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 lab=VSS}
T {Bit 0: 1 unit} 40 836 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MS0 W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l25 lab=CX}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 lab=B0}
C {devices/lab_pin.sym} 20 990 0 1 {name=l27 lab=DB0}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 lab=VSS}
T {Bit 0 switch, W/L = 4/0.5: drop < 5 mV at 32 units x 67 nA} 40 996 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MB1 W=2 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l29 lab=DB1}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 lab=VN}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l32 lab=VSS}
T {Bit 1: 2 units (one instance, mult = 2)} 40 1156 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MS1 W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l33 lab=CX}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l34 lab=B1}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l35 lab=DB1}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l36 lab=VSS}
T {Bit 1 switch, W/L = 4/0.5: drop < 5 mV at 32 units x 67 nA} 40 1316 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MB2 W=2 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l37 lab=DB2}
C {devices/lab_pin.sym} 480 0 0 0 {name=l38 lab=VN}
C {devices/lab_pin.sym} 520 30 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 1 {name=l40 lab=VSS}
T {Bit 2: 4 units (one instance, mult = 4)} 540 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=MS2 W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 1 {name=l41 lab=CX}
C {devices/lab_pin.sym} 480 160 0 0 {name=l42 lab=B2}
C {devices/lab_pin.sym} 520 190 0 1 {name=l43 lab=DB2}
C {devices/lab_pin.sym} 520 160 0 1 {name=l44 lab=VSS}
T {Bit 2 switch, W/L = 4/0.5: drop < 5 mV at 32 units x 67 nA} 540 196 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 320 0 0 {name=MB3 W=2 L=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 290 0 1 {name=l45 lab=DB3}
C {devices/lab_pin.sym} 480 320 0 0 {name=l46 lab=VN}
C {devices/lab_pin.sym} 520 350 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 520 320 0 1 {name=l48 lab=VSS}
T {Bit 3: 8 units (one instance, mult = 8)} 540 356 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 480 0 0 {name=MS3 W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 450 0 1 {name=l49 lab=CX}
C {devices/lab_pin.sym} 480 480 0 0 {name=l50 lab=B3}
C {devices/lab_pin.sym} 520 510 0 1 {name=l51 lab=DB3}
C {devices/lab_pin.sym} 520 480 0 1 {name=l52 lab=VSS}
T {Bit 3 switch, W/L = 4/0.5: drop < 5 mV at 32 units x 67 nA} 540 516 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 640 0 0 {name=MB4 W=2 L=4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 610 0 1 {name=l53 lab=DB4}
C {devices/lab_pin.sym} 480 640 0 0 {name=l54 lab=VN}
C {devices/lab_pin.sym} 520 670 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 520 640 0 1 {name=l56 lab=VSS}
T {Bit 4: 16 units (one instance, mult = 16)} 540 676 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MS4 W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 1 {name=l57 lab=CX}
C {devices/lab_pin.sym} 480 800 0 0 {name=l58 lab=B4}
C {devices/lab_pin.sym} 520 830 0 1 {name=l59 lab=DB4}
C {devices/lab_pin.sym} 520 800 0 1 {name=l60 lab=VSS}
T {Bit 4 switch, W/L = 4/0.5: drop < 5 mV at 32 units x 67 nA} 540 836 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 960 0 0 {name=MB5 W=2 L=4 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 930 0 1 {name=l61 lab=DB5}
C {devices/lab_pin.sym} 480 960 0 0 {name=l62 lab=VN}
C {devices/lab_pin.sym} 520 990 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 520 960 0 1 {name=l64 lab=VSS}
T {Bit 5: 32 units (one instance, mult = 32)} 540 996 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1120 0 0 {name=MS5 W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1090 0 1 {name=l65 lab=CX}
C {devices/lab_pin.sym} 480 1120 0 0 {name=l66 lab=B5}
C {devices/lab_pin.sym} 520 1150 0 1 {name=l67 lab=DB5}
C {devices/lab_pin.sym} 520 1120 0 1 {name=l68 lab=VSS}
T {Bit 5 switch, W/L = 4/0.5: drop < 5 mV at 32 units x 67 nA} 540 1156 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1280 0 0 {name=MPCB W=16 L=4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 480 1280 0 0 {name=l70 lab=ITUN_CP}
C {devices/lab_pin.sym} 520 1310 0 1 {name=l71 lab=VCAS}
C {devices/lab_pin.sym} 520 1280 0 1 {name=l72 lab=VDD}
T {Second 1:1 copy of I_TUN: the cascode bias branch} 540 1316 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNCB1 W=37 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l73 lab=X1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l74 lab=X1}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l76 lab=VSS}
T {W/L = 37/1 ~ 75 units of 2/4 at I_TUN: VGS ~ that of the array, so CX sits near VN} 1040 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MNCB2 W=20 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l77 lab=VCAS}
C {devices/lab_pin.sym} 980 160 0 0 {name=l78 lab=VCAS}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l79 lab=X1}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l80 lab=VSS}
T {Stacked diode: VCAS = VGS(CB1) + VGS(CB2)} 1040 196 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=MNCAS W=26 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l81 lab=ICP}
C {devices/lab_pin.sym} 980 320 0 0 {name=l82 lab=VCAS}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l83 lab=CX}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l84 lab=VSS}
T {Output cascode, W/L = 26/1 (CB2 x 1.3 for I_C ~ 1.2 I_TUN): holds the unit drains at ~VN, the array's own VDS, so DIBL in weak inversion cancels (without it I_C read 18 % high)} 1040 356 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 480 0 0 {name=MPC W=16 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 980 480 0 0 {name=l86 lab=ICP}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l87 lab=ICP}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l88 lab=VDD}
T {Output diode, W/L = 16/2 lvt: the I_C unit of every OTA tail (T3, T4) and, at half width, of the CMFB tails} 1040 516 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 640 0 0 {name=CWICP value=20f}
C {devices/lab_pin.sym} 1000 610 0 1 {name=l89 lab=ICP}
C {devices/lab_pin.sym} 1000 670 0 1 {name=l90 lab=VSS}
T {wire load estimate, 20 fF (ICP runs to all 12 OTAs and 6 CMFBs)} 1040 676 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MPINC W=32 L=0.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l201 lab=PIN}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l202 lab=ITUN_CP}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l203 lab=ITUN_CP}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l204 lab=VDD}
T {Upper half of the input diode, W/L = 32/0.5 lvt (16 times MPIN's W/L): it needs ~n U_T ln 16 ~ 0.1 V less VSG than MPIN, so PIN sits ~0.1 V under VDD: MPIN stays saturated at VSD ~ 0.1 V (4 U_T), and ITUN_CP's level moves < 15 mV (headroom of vi_conv's MTCPC)} 1540 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 160 0 0 {name=MPCPC W=32 L=0.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l205 lab=PCP}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l206 lab=ITUN_CP}
C {devices/lab_pin.sym} 1520 190 0 1 {name=l207 lab=VN}
C {devices/lab_pin.sym} 1520 160 0 1 {name=l208 lab=VDD}
T {Upper half of the copy, matched to MPINC at the same gate and current: it holds MPCP's drain PCP at PIN's level, so MPCP copies I_TUN at MPIN's VSD. Before, MPCP's drain sat on VN, 1.0 .. 1.7 V below VDD against MPIN's 0.17 .. 0.86 V, and the copy read +9.7 / +6.3 / +13.9 % at 0.1 uA (tt / ss_cold / ff_hot), 7 .. 8 % more than at 2 uA (DIBL in weak inversion; docs/notes/filter-dac-copy-cascode.md)} 1540 196 0 0 0.2 0.2 {}
