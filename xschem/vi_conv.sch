v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vi_conv: the current-division V-I converter of the oscillator (eq. 1).
Two feedback amplifiers force VH on node T and VL on node B (their sense inputs TFB, BFB are ports, tied to
T and B in spice/osc.spice, so that vi_loop can break each loop at a gate): I_R1 = (VH - VL)/R1 = 0.36 V / 100 kohm = 3.6 uA (typical).
A weak-inversion translinear loop divides it: V_GS(MTUN) + V_GS(MR1C) = V_GS(MIB) + V_GS(MOUT), sources of
MTUN/MIB on node r and of MOUT/MR1C on node s, so the body effect cancels. MTUN and MIB are self-cascoded (each a 40/2
lower half under a 40/1 lvt upper half, gates common), so both sit at one small VDS and the DAC's copy MTCP can be held at MTUN's:
I_out = (I_R1/2) I_TUN / (I_B/2) = (dV/R1)(I_TUN/I_B): 72 nA at 0.1 uA .. 3.6 uA at 5 uA.
Outputs: ISRC sources +I_chg, ISNK sinks the sink diode's current (0.95 I_chg + ITRIM, ITRIM from osc_cm 0 .. 0.1 I_chg),
ITP, ITI, ITC sink 0.07, 0.03, 0.02 I_chg for osc_cm's pairs, ITUN_CP sinks a 1:1 copy of I_TUN for the filter's DAC
(MTCP under MTCPC, the same composite as MTUN's, so the copy does not follow the DAC's diode level).
Budget <= 15 uA: I_R1 3.6 + I_R1/2 1.8 + I_B/2 2.5 + amplifiers 2 x ~1.2 + output mirror ~3 I_chg.} -40 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -460 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -430 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -400 0 0 {name=p3 lab=ITUN}
C {devices/iopin.sym} -400 -370 0 0 {name=p4 lab=ITUN_CP}
C {devices/iopin.sym} -400 -340 0 0 {name=p5 lab=VBN}
C {devices/iopin.sym} -400 -310 0 0 {name=p6 lab=VBP}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=VH}
C {devices/iopin.sym} -400 -250 0 0 {name=p8 lab=VL}
C {devices/iopin.sym} -400 -220 0 0 {name=p9 lab=ISRC}
C {devices/iopin.sym} -400 -190 0 0 {name=p10 lab=ISNK}
C {devices/iopin.sym} -400 -160 0 0 {name=p11 lab=ITRIM}
C {devices/iopin.sym} -400 -130 0 0 {name=p12 lab=ITP}
C {devices/iopin.sym} -400 -100 0 0 {name=p13 lab=ITI}
C {devices/iopin.sym} -400 -70 0 0 {name=p14 lab=ITC}
C {devices/iopin.sym} -400 -40 0 0 {name=p15 lab=T}
C {devices/iopin.sym} -400 -10 0 0 {name=p16 lab=TFB}
C {devices/iopin.sym} -400 20 0 0 {name=p17 lab=B}
C {devices/iopin.sym} -400 50 0 0 {name=p18 lab=BFB}
T {--- amplifier 1: holds node t at VH (nfet pair, input at 0.97 .. 1.19 V) ---} 0 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MA1T W=2 L=8 model=nfet_01v8 spiceprefix=X}
T {W/L = 2/8 on the IREF line: ~1.2 uA tail; long L for output resistance} 140 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=a1t}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MA1P W=2 L=1 model=nfet_01v8_lvt spiceprefix=X}
T {W/L = 2/1 lvt: input TFB, node T's sense (non-inverting, diode side); lvt keeps the tail >= 0.3 V at VH = 0.97 V} 40 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=a1d}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=TFB}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=a1t}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MA1N W=2 L=1 model=nfet_01v8_lvt spiceprefix=X}
T {W/L = 2/1 lvt: input at VH, matched to MA1P} 240 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l9 lab=g1}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l10 lab=VH}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l11 lab=a1t}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -360 0 0 {name=MA1LD W=2 L=2 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 2/2 lvt: mirror diode of amplifier 1; lvt so its VSG is near MPR1's (small systematic offset)} 40 -400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l14 lab=a1d}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l15 lab=a1d}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -360 0 0 {name=MA1LO W=2 L=2 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 2/2 lvt: mirror output, node g1 drives MPR1A/B} 240 -400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -390 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l18 lab=a1d}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l19 lab=g1}
C {devices/lab_pin.sym} 220 -360 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=CC1 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {22 x 22 um MIM, ~1 pF: dominant pole of loop 1 at g1 (row vi_pm >= 55 deg)} 440 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l22 lab=g1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -360 0 0 {name=MPR1A W=2 L=4 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 2/4 lvt, one of two units driving I_R1 = 3.6 uA into node t; VSG ~ 0.8 V keeps g1 near the mirror's level} 640 -400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -390 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 580 -360 0 0 {name=l24 lab=g1}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l25 lab=T}
C {devices/lab_pin.sym} 620 -360 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -360 0 0 {name=MPR1B W=2 L=4 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 2/4 lvt: second unit of I_R1, matched to MPR1A and MPR1C} 840 -400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -390 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 780 -360 0 0 {name=l119 lab=g1}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l120 lab=T}
C {devices/lab_pin.sym} 820 -360 0 1 {name=l121 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 600 -200 0 0 {name=R1 W=1 L=307 model=res_high_po spiceprefix=X mult=1}
T {R1 = 100 kohm: W/L = 1/307 um, ~307 squares at ~320 ohm/sq (eq. 1); high_po like R_S of the filter} 640 -200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l27 lab=T}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l28 lab=B}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MNFB W=2 L=2 model=nfet_01v8_lvt spiceprefix=X}
T {W/L = 2/2 lvt: common-source sink of I_R1 from node B (second stage of amplifier 2, Miller-compensated by CC2), VGS 0.57 .. 0.67 V
at 3.6 uA (ff_hot .. ss_cold), so g2 sits mid-rail; the former pfet follower needed B >= VSG + g2 and railed g2 at ss_cold
(VL 0.61 V, VSG 0.63 V: D3, docs/notes/osc-vi-headroom.md). Through CC2 node B stays low-impedance above loop 2's crossover,
so loop 1 still sees R1} 640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l30 lab=B}
C {devices/lab_pin.sym} 580 0 0 0 {name=l31 lab=g2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l33 lab=VSS}
T {--- amplifier 2: holds node b at VL (pfet pair, input at 0.61 .. 0.85 V; second stage MNFB, Miller CC2) ---} 0 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 300 0 0 {name=MA2T W=2 L=2 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 2/2 lvt on VBP (unit 8/2 = 5 uA): ~1.2 uA tail} 140 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 270 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 80 300 0 0 {name=l35 lab=VBP}
C {devices/lab_pin.sym} 120 330 0 1 {name=l36 lab=a2t}
C {devices/lab_pin.sym} 120 300 0 1 {name=l37 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 460 0 0 {name=MA2P W=2 L=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 2/1 lvt: input BFB, node B's sense (diode side: B up lowers the mirror current, g2 rises, MNFB sinks more); bulk at the tail} 40 500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 430 0 1 {name=l38 lab=a2t}
C {devices/lab_pin.sym} -20 460 0 0 {name=l39 lab=BFB}
C {devices/lab_pin.sym} 20 490 0 1 {name=l40 lab=a2d}
C {devices/lab_pin.sym} 20 460 0 1 {name=l41 lab=a2t}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 460 0 0 {name=MA2N W=2 L=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 2/1 lvt: input at VL (output side), matched to MA2P} 240 500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 430 0 1 {name=l42 lab=a2t}
C {devices/lab_pin.sym} 180 460 0 0 {name=l43 lab=VL}
C {devices/lab_pin.sym} 220 490 0 1 {name=l44 lab=g2}
C {devices/lab_pin.sym} 220 460 0 1 {name=l45 lab=a2t}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MA2LD W=2 L=2 model=nfet_01v8_lvt spiceprefix=X}
T {W/L = 2/2 lvt: mirror diode of amplifier 2; lvt brings its level near g2} 40 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 610 0 1 {name=l46 lab=a2d}
C {devices/lab_pin.sym} -20 640 0 0 {name=l47 lab=a2d}
C {devices/lab_pin.sym} 20 670 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 20 640 0 1 {name=l49 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 640 0 0 {name=MA2LO W=2 L=2 model=nfet_01v8_lvt spiceprefix=X}
T {W/L = 2/2 lvt: mirror output, node g2 drives MNFB's gate} 240 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 610 0 1 {name=l50 lab=g2}
C {devices/lab_pin.sym} 180 640 0 0 {name=l51 lab=a2d}
C {devices/lab_pin.sym} 220 670 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 220 640 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 640 0 0 {name=CC2 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {22 x 22 um MIM, ~1 pF, from g2 to B: Miller capacitor of the two-stage loop 2 (crossover ~1.2 MHz, 80 deg; row vi_pm >= 55 deg)} 440 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 610 0 1 {name=l54 lab=g2}
C {devices/lab_pin.sym} 400 670 0 1 {name=l55 lab=B}
T {--- translinear divider (current division) ---} 1000 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -360 0 0 {name=MPR1C W=2 L=4 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 2/4 lvt: a third unit of MPR1A/B, I_R1/2 = 1.8 uA into node d3} 1040 -400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 980 -360 0 0 {name=l57 lab=g1}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l58 lab=d3}
C {devices/lab_pin.sym} 1020 -360 0 1 {name=l59 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -560 0 0 {name=MPIBA W=8 L=2 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 8/2 lvt on VBP: the unit; in series with MPIBB it makes I_B/2 = 2.5 uA into MIB} 1340 -600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -590 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 1280 -560 0 0 {name=l61 lab=VBP}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l122 lab=pib}
C {devices/lab_pin.sym} 1320 -560 0 1 {name=l63 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -360 0 0 {name=MPIBB W=8 L=2 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 8/2 lvt: second unit of the series pair (two units in series: half the unit current)} 1340 -400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -390 0 1 {name=l123 lab=pib}
C {devices/lab_pin.sym} 1280 -360 0 0 {name=l124 lab=VBP}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l62 lab=g4}
C {devices/lab_pin.sym} 1320 -360 0 1 {name=l125 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MTUN W=40 L=2 model=nfet_01v8 spiceprefix=X}
T {W/L = 40/2: lower half of the ITUN diode (gate ITUN, drain tb under MTUNC); weak to moderate inversion
(VGS 0.38 .. 0.75 V over 0.1 .. 5 uA and the corners). MTUNC holds its VDS at 0.11 .. 0.13 V (3 .. 6 U_T), low
enough that MTCP's cascode can follow it at every corner} 940 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l64 lab=tb}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l65 lab=ITUN}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l66 lab=r}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MOUT W=40 L=2 model=nfet_01v8 spiceprefix=X}
T {W/L = 40/2: matched to MTUN, carries I_out = I_R1 I_TUN / I_B. Not self-cascoded: its VDS (dout - s, 0.05 .. 1.34 V)
is not MTUN's (~0.12 V), so by DIBL the converter's gain still rises toward low I_TUN (+4 % at 0.2 against 2 uA, tt), as
before; the filter's own f0 per I_C rises more (docs/notes/filter-dac-copy-cascode.md)} 1140 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l68 lab=dout}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l69 lab=ITUN}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l70 lab=s}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MR1C W=40 L=2 model=nfet_01v8 spiceprefix=X}
T {W/L = 40/2: carries I_R1/2, forced by MTS} 1340 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l72 lab=d3}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l73 lab=g4}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l74 lab=s}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MIB W=40 L=2 model=nfet_01v8 spiceprefix=X}
T {W/L = 40/2: lower half of the I_B/2 diode (gate g4, drain ibb under MIBC), matched to MTUN at the same
small VDS} 1540 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l76 lab=ibb}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l77 lab=g4}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l78 lab=r}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MTS W=1 L=2 model=nfet_01v8 spiceprefix=X}
T {W/L = 1/2: sinks node s; its gate d3 (~0.8 V) closes the local loop that makes MR1C carry I_R1/2 and keeps MR1C saturated} 1140 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l80 lab=s}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l81 lab=d3}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 100 0 0 {name=CD3 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {10 x 10 um MIM, ~0.2 pF: dominant pole of the local loop d3 -> s} 1340 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l84 lab=d3}
C {devices/lab_pin.sym} 1300 130 0 1 {name=l85 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MRD W=20 L=1 model=nfet_01v8_lvt spiceprefix=X}
T {W/L = 20/1 lvt diode: lifts node r to ~0.3 V so node s has room for MTS} 940 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 70 0 1 {name=l86 lab=r}
C {devices/lab_pin.sym} 880 100 0 0 {name=l87 lab=r}
C {devices/lab_pin.sym} 920 130 0 1 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 920 100 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MTCP W=40 L=2 model=nfet_01v8 spiceprefix=X}
T {W/L = 40/2: 1:1 copy of I_TUN for the DAC, matched to MTUN: same gate, same source r, and its drain tcb held at
MTUN's drain tb by MTCPC. Alone with its drain on ITUN_CP it sat at VDS 0.95 V against MTUN's 0.50 V (0.1 uA, tt)
and copied +9 % (tt), +17 % (ff_hot) at 0.1 uA, -10 % at ss_cold, 5 uA (VDS 0.19 V): DIBL in weak inversion
(docs/notes/filter-dac-copy-cascode.md)} 740 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 70 0 1 {name=l90 lab=tcb}
C {devices/lab_pin.sym} 680 100 0 0 {name=l91 lab=ITUN}
C {devices/lab_pin.sym} 720 130 0 1 {name=l92 lab=r}
C {devices/lab_pin.sym} 720 100 0 1 {name=l93 lab=VSS}
T {--- self-cascode upper halves of MTUN, MTCP and MIB ---} 1900 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -300 0 0 {name=MTUNC W=40 L=1 model=nfet_01v8_lvt spiceprefix=X}
T {W/L = 40/1 lvt, gate and drain on ITUN: upper half of the input diode. Its lower threshold leaves MTUN
0.11 .. 0.13 V of VDS over 0.1 .. 5 uA and the corners; ITUN's level is as before (0.75 .. 1.33 V)} 1940 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l310 lab=ITUN}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l311 lab=ITUN}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l312 lab=tb}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l313 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -100 0 0 {name=MTCPC W=40 L=1 model=nfet_01v8_lvt spiceprefix=X}
T {W/L = 40/1 lvt, gate on ITUN, matched to MTUNC: at the same current and source level it holds tcb at tb, so
MTCP's VDS is MTUN's whatever ITUN_CP does (the DAC's pfet diode, 0.76 .. 1.81 V). A cascode at ITUN's own level
(the stacked-diode mirror) has no room: ITUN_CP sits below ITUN at ss_cold at every current and at tt above ~3 uA.
Least headroom at ss_cold, 5 uA: VDS ~65 mV (3 U_T), copy still within 0.6 %} 1940 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l314 lab=ITUN_CP}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l315 lab=ITUN}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l316 lab=tcb}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l317 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 100 0 0 {name=MIBC W=40 L=1 model=nfet_01v8_lvt spiceprefix=X}
T {W/L = 40/1 lvt, gate and drain g4, matched to MTUNC: keeps MIB at MTUN's VDS. Without it MTUN's lower VDS
alone raised I_out by ~11 % at 0.1 uA (tt); with it the converter's gain moves by 2 % at most (lower at 0.1 uA)} 1940 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l318 lab=g4}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l319 lab=g4}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l320 lab=ibb}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l321 lab=VSS}
T {--- output mirrors: +I_chg, sink, osc_cm tail ---} 1000 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=MOD W=8 L=8 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 8/8 lvt: diode of I_out; L = 8 keeps DIBL low in weak inversion (72 nA at 0.1 uA), so the copies at a larger VSD stay within ~2 % over the tuning range} 1040 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 980 400 0 0 {name=l95 lab=dout}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l96 lab=dout}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l97 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MSRC W=8 L=8 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 8/8 lvt: +I_chg source to the steering switches} 1240 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l99 lab=dout}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l100 lab=ISRC}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l101 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 400 0 0 {name=MSF W=7.39 L=8 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 7.39/8 lvt: ~0.92 I_out into the sink diode. With MSDC/MSKC holding MSD and MSK at one VDS the
sink's own shortfall before trim is one figure at every corner (~7 % at 2 uA); with osc_hold's 3 % it needs
~10 %, near the middle of osc_cm's range (ITP/2 + ITI/2), so mismatch of either sign stays inside it
(docs/notes/osc-cm-ff-hot-floor.md)} 1440 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l103 lab=dout}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l104 lab=ITRIM}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l105 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MSD W=4 L=8 model=nfet_01v8 spiceprefix=X}
T {W/L = 4/8: sink diode (gate ITRIM, drain sd1 under MSDC); L = 8 for matching with MSK (low DIBL)} 1440 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l106 lab=sd1}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l107 lab=ITRIM}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l109 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MSK W=4 L=8 model=nfet_01v8 spiceprefix=X}
T {W/L = 4/8: -I_chg sink to the steering switches (drain sk1 under MSKC)} 1240 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l110 lab=sk1}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l111 lab=ITRIM}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MTLP1 W=0.42 L=12 model=nfet_01v8 spiceprefix=X}
T {W/L = 0.42/12, in series with MTLP2: ~0.03 I_chg, tail of osc_cm's integral pair (ITI)} 1640 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l114 lab=itpm}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l115 lab=ITRIM}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MTLP2 W=0.42 L=12 model=nfet_01v8 spiceprefix=X}
T {W/L = 0.42/12: upper half of the ITI tail} 1640 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l142 lab=ITI}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l143 lab=ITRIM}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l144 lab=itpm}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l145 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MTLI W=1 L=10 model=nfet_01v8 spiceprefix=X}
T {W/L = 1/10: ~0.17 I_chg, tail of osc_cm's proportional pair (ITP); with ITI the trim spans 0 .. ~0.2 I_chg:
room for the sink's own error (~7 %), osc_hold's 3 % and 3 sigma of mismatch (sigma ~1.7 % of I_chg) on both
sides. Was 0.42/10.5 (0.07 I_chg); osc_cm's preamp gain fell in proportion, so the loop gain is as it was} 1840 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l126 lab=ITP}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l127 lab=ITRIM}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l128 lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MTLC1 W=0.42 L=10 model=nfet_01v8 spiceprefix=X}
T {W/L = 0.42/10, bottom of a series stack of four (MTLC1..4, L = 40 in all): ~0.02 I_chg,
tail of osc_cm's integrator OTA (ITC): its gm scales with the tone. No device of L >= 20 at W = 0.42:
the kit's ss model of that bin returns NaN in triode (VDS < ~0.3 V, VGS > ~0.7 V) at -40 C, where
the bottom device of a stack sits (docs/notes/osc-ss-cold-op.md)} 2040 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l130 lab=itc1}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l131 lab=ITRIM}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l133 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MTLC2 W=0.42 L=10 model=nfet_01v8 spiceprefix=X}
T {W/L = 0.42/10: second of the ITC stack} 2040 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l134 lab=itc2}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l135 lab=ITRIM}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l136 lab=itc1}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l137 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 600 0 0 {name=MTLC3 W=0.42 L=10 model=nfet_01v8 spiceprefix=X}
T {W/L = 0.42/10: third of the ITC stack} 2340 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l138 lab=itc3}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l139 lab=ITRIM}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l140 lab=itc2}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l141 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=MTLC4 W=0.42 L=10 model=nfet_01v8 spiceprefix=X}
T {W/L = 0.42/10: top of the ITC stack} 2340 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 370 0 1 {name=l148 lab=ITC}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l149 lab=ITRIM}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l146 lab=itc3}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l147 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 800 0 0 {name=MSDC W=8 L=1 model=nfet_01v8_lvt spiceprefix=X}
T {W/L = 8/1 lvt, gate at ITRIM: holds MSD's drain at sd1 = VGS(MSD) - VGS(MSDC), 0.13 .. 0.2 V, the same
VDS as MSK's under MSKC, so the sink copy no longer follows the ramp's level (DIBL) or the corner
(docs/notes/osc-cm-ff-hot-floor.md). lvt: the lower VGS leaves MSD saturated in weak inversion} 1440 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l300 lab=ITRIM}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l301 lab=ITRIM}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l302 lab=sd1}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l303 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=MSKC W=8 L=1 model=nfet_01v8_lvt spiceprefix=X}
T {W/L = 8/1 lvt, gate at ITRIM: matched to MSDC; MSK's VDS = sk1 = sd1 whatever ISNK does.
Headroom: ISNK's lowest (ramp bottom, ss_cold) ~0.55 V against sk1 + VDSAT ~0.3 V} 1240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l304 lab=ISNK}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l305 lab=ITRIM}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l306 lab=sk1}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l307 lab=VSS}
