v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: IREF mirror gate lines, the common-mode line and the oscillator's thresholds of bident-sine.
IREF (5 uA into the pin) sets I_B of eq. (1) and (2). The pin is the NMOS gate
line itself (blocks call it VBN). Each block makes its own I_B from it with an nfet_01v8 W/L = 2/2 unit, or from VBP with a pfet_01v8_lvt
W/L = 8/2 unit (separate instances, so each copy draws its own mismatch).
V_CM = 0.5 VDD: ladder of ten equal res_high_po units (the filter's CMFB and the detector; the detector's
clear dumps its 5 pF hold onto this line, so the oscillator takes nothing from it, docs/notes/osc-shared-ladder.md).
V_H, V_L (the oscillator only): its own string, V_H = V_A + I_B R_U, V_L = V_A - I_B R_U, fed by a pfet unit
from the top and an nfet unit from the bottom; V_A = 0.5 VDD from a second ladder, which takes only
the two units' difference. V_H - V_L = 2 I_B R_U = 0.36 V at typical, not a share of VDD (eq. 6, D2).
No self-biased state: every current is a copy of the input current IREF, and the ladders are passive (bench bias_startup: the lines from a supply ramp).
Budget: 5 (IREF) + 5 (VBP leg) + 5 (V_CM ladder) + 5 (anchor ladder) + 5 (string) = 25 uA.} -40 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -360 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -330 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -300 0 0 {name=p3 lab=IREF}
C {devices/iopin.sym} -200 -240 0 0 {name=p5 lab=VBP}
C {devices/iopin.sym} -200 -210 0 0 {name=p6 lab=VH}
C {devices/iopin.sym} -200 -180 0 0 {name=p7 lab=VCM}
C {devices/iopin.sym} -200 -150 0 0 {name=p8 lab=VL}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNREF W=2 L=2 model=nfet_01v8 spiceprefix=X}
T {W/L = 2/2: the NMOS unit; VGS ~ 0.76 V at 5 uA (tt), L = 2 for matching and output resistance} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNP W=2 L=2 model=nfet_01v8 spiceprefix=X}
T {W/L = 2/2: unit copy of IREF that sets the PMOS gate line} 340 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=IREF}
C {devices/lab_pin.sym} 320 30 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MPREF W=8 L=2 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 8/2 lvt: the PMOS unit; VSG ~ 0.69 V at 5 uA (tt), leaves >= 0.9 V for the load at 1.62 V} 340 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l11 lab=VBP}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l12 lab=VBP}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l13 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 700 -400 0 0 {name=RL1 W=0.69 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -430 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 700 -370 0 1 {name=l21 lab=r1}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -300 0 0 {name=RL2 W=0.69 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l23 lab=r1}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l24 lab=r2}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -200 0 0 {name=RL3 W=0.69 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l26 lab=r2}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l27 lab=r3}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -100 0 0 {name=RL4 W=0.69 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l29 lab=r3}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l30 lab=r4}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=RL5 W=0.69 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l32 lab=r4}
C {devices/lab_pin.sym} 700 30 0 1 {name=l33 lab=VCM}
C {devices/lab_pin.sym} 680 0 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 100 0 0 {name=RL6 W=0.69 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 70 0 1 {name=l35 lab=VCM}
C {devices/lab_pin.sym} 700 130 0 1 {name=l36 lab=r6}
C {devices/lab_pin.sym} 680 100 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 200 0 0 {name=RL7 W=0.69 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 170 0 1 {name=l38 lab=r6}
C {devices/lab_pin.sym} 700 230 0 1 {name=l39 lab=r7}
C {devices/lab_pin.sym} 680 200 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 300 0 0 {name=RL8 W=0.69 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 270 0 1 {name=l41 lab=r7}
C {devices/lab_pin.sym} 700 330 0 1 {name=l42 lab=r8}
C {devices/lab_pin.sym} 680 300 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 400 0 0 {name=RL9 W=0.69 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 370 0 1 {name=l44 lab=r8}
C {devices/lab_pin.sym} 700 430 0 1 {name=l45 lab=r9}
C {devices/lab_pin.sym} 680 400 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 500 0 0 {name=RL10 W=0.69 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 470 0 1 {name=l47 lab=r9}
C {devices/lab_pin.sym} 700 530 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 680 500 0 0 {name=l49 lab=VSS}
T {Ladder units W/L = 0.69/76 um: 110 squares, ~36 kohm each, 360 kohm in all, 5 uA.
Ten equal units in one string: V_CM = 0.5 VDD, a ratio of like parts; the taps r4 and r6 are unused.} 760 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=CH W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -130 0 1 {name=l50 lab=VH}
C {devices/lab_pin.sym} 1000 -70 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -100 0 0 {name=CCM W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l52 lab=VCM}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -100 0 0 {name=CL W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l54 lab=VL}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l55 lab=VSS}
T {22 x 22 um MIM, ~1 pF each: holds V_H, V_CM, V_L against the comparators' kickback
(node resistance ~90 kohm, or ~126 kohm through a string unit: tau ~ 0.1 us)} 1000 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -400 0 0 {name=RA1 W=0.69 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -430 0 1 {name=l_RA1_t lab=VDD}
C {devices/lab_pin.sym} 1500 -370 0 1 {name=l_RA1_b lab=a1}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l_RA1_s lab=VSS}
T {Anchor ladder, ten units as the V_CM ladder: V_A = 0.5 VDD, ~90 kohm, 5 uA; it carries only the string units' difference (a few % of I_B, a common shift of V_H and V_L)} 1540 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -300 0 0 {name=RA2 W=0.69 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l_RA2_t lab=a1}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l_RA2_b lab=a2}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l_RA2_s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -200 0 0 {name=RA3 W=0.69 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -230 0 1 {name=l_RA3_t lab=a2}
C {devices/lab_pin.sym} 1500 -170 0 1 {name=l_RA3_b lab=a3}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l_RA3_s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -100 0 0 {name=RA4 W=0.69 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -130 0 1 {name=l_RA4_t lab=a3}
C {devices/lab_pin.sym} 1500 -70 0 1 {name=l_RA4_b lab=a4}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l_RA4_s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RA5 W=0.69 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l_RA5_t lab=a4}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l_RA5_b lab=VA}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l_RA5_s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 100 0 0 {name=RA6 W=0.69 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 70 0 1 {name=l_RA6_t lab=VA}
C {devices/lab_pin.sym} 1500 130 0 1 {name=l_RA6_b lab=a6}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l_RA6_s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=RA7 W=0.69 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l_RA7_t lab=a6}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l_RA7_b lab=a7}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l_RA7_s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 300 0 0 {name=RA8 W=0.69 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l_RA8_t lab=a7}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l_RA8_b lab=a8}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l_RA8_s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 400 0 0 {name=RA9 W=0.69 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 370 0 1 {name=l_RA9_t lab=a8}
C {devices/lab_pin.sym} 1500 430 0 1 {name=l_RA9_b lab=a9}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l_RA9_s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 500 0 0 {name=RA10 W=0.69 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 470 0 1 {name=l_RA10_t lab=a9}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l_RA10_b lab=VSS}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l_RA10_s lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1900 -100 0 0 {name=RSH W=0.69 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -130 0 1 {name=l_RSH_t lab=VH}
C {devices/lab_pin.sym} 1900 -70 0 1 {name=l_RSH_b lab=VA}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l_RSH_s lab=VSS}
T {String unit, W/L = 0.69/76 (the ladder unit, ~36 kohm): V_H - V_A = I_B R_U = 0.18 V at typical; like R1 and R_S, high_po} 1940 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 100 0 0 {name=RSL W=0.69 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 70 0 1 {name=l_RSL_t lab=VA}
C {devices/lab_pin.sym} 1900 130 0 1 {name=l_RSL_b lab=VL}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l_RSL_s lab=VSS}
T {String unit, matched to RSH: V_A - V_L = I_B R_U} 1940 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -300 0 0 {name=MPH W=8 L=2 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 8/2 lvt on VBP: the PMOS unit, I_B into V_H (VSD 0.6 .. 0.8 V against the diode's 0.5 .. 0.8 V)} 1940 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l_MPH_d lab=VH}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l_MPH_g lab=VBP}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l_MPH_s lab=VDD}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l_MPH_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=MNL W=2 L=2 model=nfet_01v8 spiceprefix=X}
T {W/L = 2/2 on IREF: the NMOS unit, I_B out of V_L (VDS 0.63 .. 0.81 V, near the diode's 0.76 V)} 1940 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l_MNL_d lab=VL}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l_MNL_g lab=IREF}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l_MNL_s lab=VSS}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l_MNL_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=CA W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -30 0 1 {name=l_CA_t lab=VA}
C {devices/lab_pin.sym} 2200 30 0 1 {name=l_CA_b lab=VSS}
T {22 x 22 um MIM, ~1 pF on V_A, as on V_H and V_L} 2240 0 0 0 0.2 0.2 {}
