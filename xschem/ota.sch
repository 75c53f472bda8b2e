v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: fully differential current-division OTA of bident-sine (eq. 2).
A source-degenerated NMOS pair (R_S between its sources, one I_B = 5 uA tail a side) makes
i = v_d/R_S; the PMOS translinear stage (diodes P1/P2, pair P3/P4 with tail 2 I_C) divides it by
I_B/I_C: i_out = (I_C/I_B) i, so Gm = i_side/(v_d/2) = 2 (I_C/I_B)/R_S. I_C comes from the DAC line ICP.
I_C = 2 I_DAC: each output tail device is two units of the DAC line ICP (I_DAC = a k I_TUN, dac6),
and R_S is about twice the first cut's, so Gm is unchanged while the modulation depth
X = i/I_B = v Gm/(2 I_C) is halved: the loop mismatch's HD2 (~ eps X/4) falls 6 dB (design review
D11; docs/notes/filter-current-plan.md). Output sinks take their gate VCMFB from the node's one CMFB
loop (cell cmfb) and are cascoded (NC1/NC2 on VNC, a local bias line that follows I_DAC), and the
PMOS side has a long cascode, so the output conductance is ~0.7 % of Gm at every current (D12). C_S across R_S leads
the pair's current by R_S C_S against the lag of the translinear node D1/D2 (its pole is fixed by I_B),
which otherwise raises Q with f0 (D12). The tails T1/T2 take VBT, the low-overdrive tail line made
in ota_in. Current: 2 I_B + 2 I_C + I_X + I_DAC/8 = 20.4 uA at I_DAC = 2.22 uA (1 MHz, code 27).} -40 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=OUTP}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=VBT}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=ICP}
C {devices/iopin.sym} -400 -360 0 0 {name=p9 lab=VCMFB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=64 L=0.5 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=D1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=S1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {Input pair, W/L = 64/0.5 lvt: weak inversion at I_B = 5 uA (2/gm ~ 9 kohm, 7 % of R_S, so Gm follows R_S over the corners); its low VGS keeps the tails saturated at 1.62 V, -40 C: the OTA's HD3 at ss_cold read -58.3 dBc at 48/0.5 and -59.1 at 64/0.5 (ota_lin's +-150 mV)} 40 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=M2 W=64 L=0.5 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=D2}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=S2}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
T {Input pair, matched to M1 (separate instance)} 40 196 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MT1 W=8 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 lab=S1}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=VBT}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 lab=VSS}
T {W/L = 8/2 on VBT (the 8/2 diode in ota_in at 5 uA): I_B = 5 uA into side 1 at half the overdrive of the 2/2 bias unit, VDS(sat) ~ 0.1 V; one tail a side, so R_S alone carries the signal} 40 356 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MT2 W=8 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 lab=S2}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=VBT}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=VSS}
T {I_B = 5 uA into side 2, matched to T1} 40 516 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=RS W=0.69 L=260 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 610 0 1 {name=l17 lab=S1}
C {devices/lab_pin.sym} 0 670 0 1 {name=l18 lab=S2}
C {devices/lab_pin.sym} -20 640 0 0 {name=l19 lab=VSS}
T {R_S, W/L = 0.69/260 res_high_po (~125 kohm): with I_C = 2 I_DAC and biquad 2 extracted, f0 at code 27 over f_osc read 1.112 / 1.126 at 100 kHz (tt / ss_cold) and 0.952 / 1.008 / 0.745 at 1 MHz (tt / ss_cold / ff_hot) at 0.69/286; 260 scales f0 by ~1.09, so that the extremes sit about equally inside x0.80 .. x1.25; R_S tracks R1 of the oscillator (eq. 5)} 40 676 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RY W=0.69 L=46 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 0 830 0 1 {name=l21 lab=Y}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 lab=VSS}
T {W/L = 0.69/46, 22 kohm: carries 2 I_B + I_X = 11 uA, drops 0.24 V: the output tail T3/T4 keeps VSD >= 0.2 V up to I_C = 7.8 uA, and the stack below (P3, cascode, output) keeps its headroom} 40 836 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=MP1 W=100 L=0.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l23 lab=Y}
C {devices/lab_pin.sym} -20 960 0 0 {name=l24 lab=D1}
C {devices/lab_pin.sym} 20 990 0 1 {name=l25 lab=D1}
C {devices/lab_pin.sym} 20 960 0 1 {name=l26 lab=Y}
T {Translinear diode, W/L = 100/0.5 lvt: near weak inversion at I_B +- i (gm/Id ~ 19 at 5 uA); well tied to its source so that n matches P3/P4} 40 996 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1120 0 0 {name=MP2 W=100 L=0.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l27 lab=Y}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l28 lab=D2}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l29 lab=D2}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l30 lab=Y}
T {Translinear diode, matched to P1; gate node pole ~ 60 MHz with P4} 40 1156 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1280 0 0 {name=MP3 W=100 L=0.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l31 lab=S}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l32 lab=D1}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l33 lab=E1}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l34 lab=S}
T {Output pair, same size as the diodes: splits 2 I_C in the ratio (I_B + i)/(I_B - i), so i_out = (I_C/I_B) i (eq. 2); exact at the design centre where densities are near} 40 1316 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MP4 W=100 L=0.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l35 lab=S}
C {devices/lab_pin.sym} 480 0 0 0 {name=l36 lab=D2}
C {devices/lab_pin.sym} 520 30 0 1 {name=l37 lab=E2}
C {devices/lab_pin.sym} 520 0 0 1 {name=l38 lab=S}
T {Output pair, matched to P3; well on S for the same slope factor as P1/P2} 540 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 160 0 0 {name=MPC3 W=80 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 1 {name=l39 lab=E1}
C {devices/lab_pin.sym} 480 160 0 0 {name=l40 lab=VC}
C {devices/lab_pin.sym} 520 190 0 1 {name=l41 lab=OUTP}
C {devices/lab_pin.sym} 520 160 0 1 {name=l42 lab=E1}
T {Output cascode, W/L = 80/2 lvt, well on its source: the W/L of the first cut's 20/0.5 at four times its length, so the PMOS side's conductance is ~1 % of Gm (at 20/0.5 ~3 %, falling with the current, which raised the gain with the code: D12)} 540 196 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 320 0 0 {name=MPC4 W=80 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 290 0 1 {name=l43 lab=E2}
C {devices/lab_pin.sym} 480 320 0 0 {name=l44 lab=VC}
C {devices/lab_pin.sym} 520 350 0 1 {name=l45 lab=OUTN}
C {devices/lab_pin.sym} 520 320 0 1 {name=l46 lab=E2}
T {Output cascode, matched to PC3} 540 356 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 480 0 0 {name=MPX W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 450 0 1 {name=l47 lab=Y}
C {devices/lab_pin.sym} 480 480 0 0 {name=l48 lab=VC}
C {devices/lab_pin.sym} 520 510 0 1 {name=l49 lab=VC}
C {devices/lab_pin.sym} 520 480 0 1 {name=l50 lab=Y}
T {Cascode bias diode, W/L = 2/2 lvt: VC = Y - VSG(PX), so P3/P4 keep VSD ~ VSG(PX) - VSG(PC3) ~ 0.2 V; at 1/2 the cascode's own VSD fell to ~0.15 V at 105 C and low current (the gain then rose with the code at 100 kHz, ff_hot), at 4/2 P3's VSD fell at -40 C and ota_lin's HD3 read -56.3 dBc (docs/notes/filter-gain-slope.md)} 540 516 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 640 0 0 {name=MNX W=2 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 610 0 1 {name=l51 lab=VC}
C {devices/lab_pin.sym} 480 640 0 0 {name=l52 lab=VBT}
C {devices/lab_pin.sym} 520 670 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 520 640 0 1 {name=l54 lab=VSS}
T {Cascode bias current, W/L = 2/2 on VBT (the 8/2 diode): ~1.2 uA} 540 676 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 800 0 0 {name=MT3 W=32 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 480 800 0 0 {name=l56 lab=ICP}
C {devices/lab_pin.sym} 520 830 0 1 {name=l57 lab=S}
C {devices/lab_pin.sym} 520 800 0 1 {name=l58 lab=VDD}
T {W/L = 32/2 lvt: two units of the DAC line ICP (the DAC's output diode is 16/2), I_C = 2 I_DAC into S; the first cut's density, so VSD(sat) stays ~0.2 V} 540 836 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 960 0 0 {name=MT4 W=32 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 930 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 480 960 0 0 {name=l60 lab=ICP}
C {devices/lab_pin.sym} 520 990 0 1 {name=l61 lab=S}
C {devices/lab_pin.sym} 520 960 0 1 {name=l62 lab=VDD}
T {Second tail half: the output tail is 2 I_C = 4 I_DAC (separate instance)} 540 996 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1120 0 0 {name=MN1 W=2 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1090 0 1 {name=l63 lab=F1}
C {devices/lab_pin.sym} 480 1120 0 0 {name=l64 lab=VCMFB}
C {devices/lab_pin.sym} 520 1150 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 520 1120 0 1 {name=l66 lab=VSS}
T {Output sink, W/L = 2/1: four times the W/L of the node's CMFB diode (0.5/1 at I_DAC/2, the same length so that the ratio holds at every corner), so it sinks I_C = 2 I_DAC at balance; 2 um2 of gate on the CMFB line keeps that loop's pole high (a self-cascode of 4/2 under 16/0.5 on the line gave 39 deg)} 540 1156 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1280 0 0 {name=MN2 W=2 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l67 lab=F2}
C {devices/lab_pin.sym} 480 1280 0 0 {name=l68 lab=VCMFB}
C {devices/lab_pin.sym} 520 1310 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 520 1280 0 1 {name=l70 lab=VSS}
T {Output sink, matched to N1} 540 1316 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 0 0 0 {name=CWD1 value=5f}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l71 lab=D1}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l72 lab=VSS}
T {wire load estimate, 5 fF} 1040 36 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 160 0 0 {name=CWD2 value=5f}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l73 lab=D2}
C {devices/lab_pin.sym} 1000 190 0 1 {name=l74 lab=VSS}
T {wire load estimate, 5 fF} 1040 196 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 320 0 0 {name=CWOUTP value=5f}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l75 lab=OUTP}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l76 lab=VSS}
T {wire load estimate, 5 fF} 1040 356 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 480 0 0 {name=CWOUTN value=5f}
C {devices/lab_pin.sym} 1000 450 0 1 {name=l77 lab=OUTN}
C {devices/lab_pin.sym} 1000 510 0 1 {name=l78 lab=VSS}
T {wire load estimate, 5 fF} 1040 516 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 640 0 0 {name=CWVC value=5f}
C {devices/lab_pin.sym} 1000 610 0 1 {name=l79 lab=VC}
C {devices/lab_pin.sym} 1000 670 0 1 {name=l80 lab=VSS}
T {wire load estimate, 5 fF} 1040 676 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNC1 W=16 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l81 lab=OUTP}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l82 lab=VNC}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l83 lab=F1}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l84 lab=VSS}
T {Sink cascode, W/L = 16/0.5 on VNC: weak inversion at I_C, so F1 sits VGS(NV) - VGS(NC1) ~ 0.15 .. 0.3 V above VSS and N1 stays saturated; raises the sink's output resistance about twentyfold (with the first cut's plain 2/2 sink the loss was ~2 % of Gm a device and fell with the current: D12)} 1540 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 160 0 0 {name=MNC2 W=16 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l85 lab=OUTN}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l86 lab=VNC}
C {devices/lab_pin.sym} 1520 190 0 1 {name=l87 lab=F2}
C {devices/lab_pin.sym} 1520 160 0 1 {name=l88 lab=VSS}
T {Sink cascode, matched to NC1} 1540 196 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 320 0 0 {name=CS1 W=2.83 L=2.83 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 290 0 1 {name=l89 lab=S1}
C {devices/lab_pin.sym} 1500 350 0 1 {name=l90 lab=S2}
T {C_S, half of it: 2.83 x 2.83 um MIM (16 fF), top plate on S1. R_S C_S ~ 4 ns leads i by ~1.5 deg at 1 MHz against the D1/D2 pole (gm(P1)/C ~ 40 MHz, fixed by I_B), so the loop integrators' excess phase at tt no longer raises Q with the code (filter_gain 0.10 dB at 1 MHz, tt). The lead follows R and C, the lag gm(P1) and temperature, so they part at the corners: -0.52 dB at ss_cold, +0.81 at ff_hot with 32 fF (docs/notes/filter-gain-slope.md)} 1540 356 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 480 0 0 {name=CS2 W=2.83 L=2.83 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 450 0 1 {name=l91 lab=S2}
C {devices/lab_pin.sym} 1500 510 0 1 {name=l92 lab=S1}
T {C_S, other half, top plate on S2: the halves put the same bottom-plate parasitic on S1 and S2} 1540 516 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 640 0 0 {name=MTV W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 610 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l94 lab=ICP}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l95 lab=VNC}
C {devices/lab_pin.sym} 1520 640 0 1 {name=l96 lab=VDD}
T {W/L = 2/2 lvt on ICP: I_DAC/8 into the cascode bias diode NV, so VNC follows the code and I_TUN} 1540 676 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MNV W=0.42 L=16 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l97 lab=VNC}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l98 lab=VNC}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l100 lab=VSS}
T {Cascode bias diode, W/L = 0.42/16: ~75 times NC1's current density, so VGS(NV) - VGS(NC1) ~ 4.3 n U_T in weak inversion (~0.15 V at 105 C, more in strong inversion at high I_DAC) holds N1 saturated at every corner} 1540 836 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 800 0 0 {name=CWVNC value=5f}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l101 lab=VNC}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l102 lab=VSS}
T {wire load estimate, 5 fF} 1040 836 0 0 0.2 0.2 {}
