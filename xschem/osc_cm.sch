v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osc_cm: common-mode loop of the oscillator (design review R1). Holds (VCP + VCN)/2 at (V_H + V_L)/2 by trimming
the sink current: ITRIM (0 .. ITP + ITI, ~0.2 I_chg at tt) adds to vi_conv's sink diode, which is fed ~0.92 I_chg.
Sense: pfet followers with bulk tied to source (a constant level shift, no body effect) buffer
VCP and VCN, and two 1 Mohm poly resistors average them (no load on the capacitor nodes); the reference fr
is the same circuit on V_H and V_L (a replica), so it takes no common-mode line from bias. A resistor-loaded preamp (gain ~2.5, fixed bias) amplifies m - fr; a proportional pair (tail
ITP = 0.17 I_chg) and an integral path (OTA with tail ITC = 0.02 I_chg into C_I, then a pair with tail
ITI = 0.03 I_chg) steer the trim. The wide ITP gives the range (sink error, osc_hold's 3 %, mismatch) at a
fast path: a trim off ITI's middle costs a static CM error of some mV, not a slow integration (osc_hold). The loop integrates on C_o: P+I with every gain in proportion to I_chg,
so crossover and zero stay fixed fractions of the tone (row osc_cm_pm >= 55 deg); the integral path
leaves no static CM error. RST_N = 0 ties C_I to fr, the integral pair's reference, so the
integral path starts centred at release. Budget <= 3 uA.} -40 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -360 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -330 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -300 0 0 {name=p3 lab=VCP}
C {devices/iopin.sym} -300 -270 0 0 {name=p4 lab=VCN}
C {devices/iopin.sym} -300 -240 0 0 {name=p5 lab=VH}
C {devices/iopin.sym} -300 -265 0 0 {name=p13 lab=VL}
C {devices/iopin.sym} -300 -210 0 0 {name=p6 lab=VBN}
C {devices/iopin.sym} -300 -180 0 0 {name=p7 lab=VBP}
C {devices/iopin.sym} -300 -150 0 0 {name=p8 lab=ITRIM}
C {devices/iopin.sym} -300 -120 0 0 {name=p9 lab=ITP}
C {devices/iopin.sym} -300 -90 0 0 {name=p10 lab=ITI}
C {devices/iopin.sym} -300 -60 0 0 {name=p11 lab=ITC}
C {devices/iopin.sym} -300 -30 0 0 {name=p12 lab=RST_N}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MIFP W=1 L=2 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 1/2 lvt on VBP: ~0.6 uA into follower fp} 40 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=fp}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MIFN W=1 L=2 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 1/2 lvt: matched to MIFP, follower fn} 340 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l7 lab=fn}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MIFRH W=1 L=2 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 1/2 lvt: matched to MIFP, follower frh (reference, V_H)} 640 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l11 lab=frh}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MFP W=16 L=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 16/1 lvt, bulk = source: follower of VCP, fp = VCP + VSG. Wide so that VSG stays small: with 2/1 the
follower's bias device ran out of headroom near VH at 1.62 V and -40 C (gain 0.6 above 0.8 V), the sensed CM
read low at the top of the triangle and the loop held the real CM ~20 mV high (docs/notes/osc-ss-cold-start.md)} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 lab=fp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 lab=VCP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 lab=fp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MFN W=16 L=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 16/1 lvt, bulk = source: follower of VCN, matched to MFP} 340 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l17 lab=fn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 lab=VCN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l20 lab=fn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MFRH W=16 L=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 16/1 lvt, bulk = source: follower of V_H (reference), matched to MFP} 640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l21 lab=frh}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=VH}
C {devices/lab_pin.sym} 620 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l24 lab=frh}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RAP W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
T {~1 Mohm (W/L = 0.35/1000 um): R x 0.6 uA >> the 0.18 V swing / 0.3, so the followers' current moves
by <= 30 % and the average errs by < 1 mV} 40 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 170 0 1 {name=l25 lab=fp}
C {devices/lab_pin.sym} 0 230 0 1 {name=l26 lab=m}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=RAN W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
T {~1 Mohm: matched to RAP} 340 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 170 0 1 {name=l28 lab=fn}
C {devices/lab_pin.sym} 300 230 0 1 {name=l29 lab=m}
C {devices/lab_pin.sym} 280 200 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MGT W=0.42 L=4 model=nfet_01v8 spiceprefix=X}
T {W/L = 0.42/4 on the IREF line: ~0.5 uA preamp tail} 1040 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l50 lab=gt}
C {devices/lab_pin.sym} 980 400 0 0 {name=l51 lab=VBN}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MGA W=0.42 L=8 model=nfet_01v8 spiceprefix=X}
T {W/L = 0.42/8: preamp input at the average m; moderate inversion at 0.25 uA, so gm R ~ 2.5 at the same
0.23 V drop on RGA (a weak-inversion 2/1 gave ~7: the OTA's input level, and so ctl's floor, stays put)} 940 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 170 0 1 {name=l54 lab=ga}
C {devices/lab_pin.sym} 880 200 0 0 {name=l55 lab=m}
C {devices/lab_pin.sym} 920 230 0 1 {name=l56 lab=gt}
C {devices/lab_pin.sym} 920 200 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MGB W=0.42 L=8 model=nfet_01v8 spiceprefix=X}
T {W/L = 0.42/8: preamp input at fr, the average of the V_H and V_L followers, matched to MGA} 1140 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l58 lab=gb}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l59 lab=fr}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l60 lab=gt}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RGA W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
T {~1 Mohm load: preamp gain gm R ~ 2.5 (MGA in moderate inversion), outputs ~0.25 V below VDD} 940 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 900 30 0 1 {name=l63 lab=ga}
C {devices/lab_pin.sym} 880 0 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=RGB W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
T {~1 Mohm load, matched to RGA} 1140 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l66 lab=gb}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MCA W=1 L=4 model=nfet_01v8 spiceprefix=X}
T {W/L = 1/4: proportional pair, gate gb (rises with the CM); its current goes to the trim mirror} 40 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 1 {name=l31 lab=pd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l32 lab=gb}
C {devices/lab_pin.sym} 20 430 0 1 {name=l33 lab=ITP}
C {devices/lab_pin.sym} 20 400 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MCB W=1 L=4 model=nfet_01v8 spiceprefix=X}
T {W/L = 1/4: proportional pair, gate ga, matched to MCA; drain to VDD} 340 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 370 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 280 400 0 0 {name=l36 lab=ga}
C {devices/lab_pin.sym} 320 430 0 1 {name=l37 lab=ITP}
C {devices/lab_pin.sym} 320 400 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MOA W=1 L=4 model=nfet_01v8 spiceprefix=X}
T {W/L = 1/4: integrator OTA input gb (non-inverting, diode side), tail ITC} 1440 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l68 lab=od}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l69 lab=gb}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l70 lab=ITC}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MOB W=1 L=4 model=nfet_01v8 spiceprefix=X}
T {W/L = 1/4: integrator OTA input ga, matched to MOA} 1640 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l72 lab=ctl}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l73 lab=ga}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l74 lab=ITC}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 200 0 0 {name=MOLD W=1 L=4 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 1/4 lvt: OTA mirror diode} 1440 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l77 lab=od}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l78 lab=od}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l79 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=MOLO W=1 L=4 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 1/4 lvt: OTA mirror output into ctl} 1640 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l81 lab=od}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l82 lab=ctl}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l83 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=CI W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {14 x 14 um MIM, ~0.4 pF: C_I of the integral path; its zero (gm_I gm_OTA A_pre / (gm_P A_pre C_I)) sits ~0.3 of the crossover.
Scaled with the preamp's gain A_pre (22 x 22 at gain ~7) so that the integral gain is as it was.
Returned to VDD, not VSS: ctl sits ~0.4 V below VDD, so at power-up the fr follower (0.6 uA) sets it in < 1 us} 1840 300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l84 lab=ctl}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l85 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MIA W=1 L=4 model=nfet_01v8 spiceprefix=X}
T {W/L = 1/4: integral pair, gate ctl; its current goes to the trim mirror} 640 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 370 0 1 {name=l86 lab=pd}
C {devices/lab_pin.sym} 580 400 0 0 {name=l87 lab=ctl}
C {devices/lab_pin.sym} 620 430 0 1 {name=l88 lab=ITI}
C {devices/lab_pin.sym} 620 400 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MIB W=1 L=4 model=nfet_01v8 spiceprefix=X}
T {W/L = 1/4: integral pair, gate fr (a fixed level, ~(V_H + V_L)/2 + 0.4 V, inside the OTA's output range), matched to MIA} 840 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 370 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 780 400 0 0 {name=l91 lab=fr}
C {devices/lab_pin.sym} 820 430 0 1 {name=l92 lab=ITI}
C {devices/lab_pin.sym} 820 400 0 1 {name=l93 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MPD W=2 L=4 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 2/4 lvt: trim mirror diode (sum of both pairs)} 40 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l40 lab=pd}
C {devices/lab_pin.sym} 20 630 0 1 {name=l41 lab=pd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MPT W=2 L=4 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 2/4 lvt: 1:1 trim current into vi_conv's sink diode (ITRIM)} 340 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 570 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l44 lab=pd}
C {devices/lab_pin.sym} 320 630 0 1 {name=l45 lab=ITRIM}
C {devices/lab_pin.sym} 320 600 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MRS W=0.42 L=0.15 model=pfet_01v8 spiceprefix=X}
T {W/L = 0.42/0.15: on while RST_N = 0 (VSG ~ 1.4 V), ties ctl to fr, the integral pair's balance; minimum size for small leakage and charge} 1840 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l94 lab=fr}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l95 lab=RST_N}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l96 lab=ctl}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l97 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=MIFRL W=1 L=2 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 1/2 lvt: matched to MIFP, follower frl (reference, V_L)} 940 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l200 lab=VDD}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l201 lab=VBP}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l202 lab=frl}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l203 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MFRL W=16 L=1 model=pfet_01v8_lvt spiceprefix=X}
T {W/L = 16/1 lvt, bulk = source: follower of V_L (reference), matched to MFP} 1240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l204 lab=frl}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l205 lab=VL}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l207 lab=frl}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=RRH W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
T {~1 Mohm, matched to RAP: the reference is a replica of the sense path, fr = average of the V_H and V_L
followers, so it reads the middle of the thresholds with the followers' own level shift and curvature (a
triangle from V_L to V_H reads as its middle); no line of its own from bias} 640 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 170 0 1 {name=l208 lab=frh}
C {devices/lab_pin.sym} 600 230 0 1 {name=l209 lab=fr}
C {devices/lab_pin.sym} 580 200 0 0 {name=l210 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=RRL W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
T {~1 Mohm, matched to RAN} 1240 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l211 lab=frl}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l212 lab=fr}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l213 lab=VSS}
