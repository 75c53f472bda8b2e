v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pkdet: differential peak detector of bident-sine. The held value is a capacitor ratio, and the compare runs through the same path as the update.
Two comparators (INP against HOLD, INN against HOLD) add their second-stage currents on one node, fire: fire = 1 when max(INP, INN) passes HOLD.
UPD = 1 (update): fire turns on a slow charger (and, far under the crest, a fast one) into HOLD until fire stops: HOLD lands where the compare trips,
  with every offset of the comparators, mirrors and decision (one-way: HOLD keeps the largest crest since CLR).
UPD = 0 (compare): the chargers are off and HOLD floats. Its charge is fixed, so its excursion over VZ scales with the capacitance that loads it:
  CB1 and CB2 hang on HOLD; a plate on HB (a follower of HOLD) is bootstrapped and hides its capacitor, a plate on VZ (a follower of VCM) loads HOLD.
  update: CB1 on VZ, CB2 on HB.   TRACK = 1: both on HB, HOLD - VZ rises by CB1 / CH (eps ~0.8 %).   TRACK = 0: both on VZ, it falls by CB2 / C (delta ~5 %).
  A fixed charge seen through another capacitance: the ratio is of MIM capacitors alone; an offset of the compare path is met in the update too, and only
  delta (or eps) times it remains in the trip. In compare, fire sets the latch (HIT); FCLR clears it (reset dominant).
CLR sets HOLD to VZ. HOLD carries no junction that is biased: its switches (MSH, MCL) sit in n-wells on HB. The chargers bias from a local diode, and CLR dumps
HOLD into VZ, so neither kicks the shared lines (VBP, VCM) of the oscillator. VBP is not used inside (kept as a pin of the cell).
Budget: 10 (two comparators) + 2.4 (two followers) + 1.2 (charger bias) uA ~ 14 uA, plus the second stages while fire is 1.} -40 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=CLR}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=TRACK}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=FCLR}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=UPD}
C {devices/iopin.sym} -400 -360 0 0 {name=p9 lab=HIT}
C {devices/iopin.sym} -400 -330 0 0 {name=p10 lab=VBN}
C {devices/iopin.sym} -400 -300 0 0 {name=p11 lab=VBP}
C {devices/iopin.sym} -400 -270 0 0 {name=p12 lab=VCM}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MTP W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tailp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {W/L = 2/2: the I_B unit of bias, 5 uA tail of the INP comparator (its gm sets how fast the fire loop ends an update)} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M1P W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=o1p}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=tailp}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {W/L = 4/0.5 lvt: + input on INP; ~14 fF gate on the pin; lvt keeps the tail sink saturated at ss_cold} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M2P W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=dgp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=HOLD}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=tailp}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {W/L = 4/0.5 lvt: - input on HOLD, the size of M1P: balance at INP = HOLD} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPDP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=dgp}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=dgp}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {W/L = 1/0.5 lvt: mirror diode, 2.5 uA at balance; small, so o1p carries little capacitance} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MPOP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=dgp}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=o1p}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDD}
T {W/L = 1/0.5 lvt: mirror output; o1p falls when INP passes HOLD} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MTN W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 lab=tailn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=VBN}
C {devices/lab_pin.sym} 20 330 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l24 lab=VSS}
T {W/L = 2/2: 5 uA tail of the INN comparator, a separate instance} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M1N W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l25 lab=o1n}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 lab=INN}
C {devices/lab_pin.sym} 420 330 0 1 {name=l27 lab=tailn}
C {devices/lab_pin.sym} 420 300 0 1 {name=l28 lab=VSS}
T {W/L = 4/0.5 lvt: + input on INN, like M1P} 360 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=M2N W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l29 lab=dgn}
C {devices/lab_pin.sym} 780 300 0 0 {name=l30 lab=HOLD}
C {devices/lab_pin.sym} 820 330 0 1 {name=l31 lab=tailn}
C {devices/lab_pin.sym} 820 300 0 1 {name=l32 lab=VSS}
T {W/L = 4/0.5 lvt: - input on HOLD, like M2P} 760 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MPDN W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l34 lab=dgn}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l35 lab=dgn}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l36 lab=VDD}
T {W/L = 1/0.5 lvt: mirror diode of the INN comparator} 1160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=MPON W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l38 lab=dgn}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l39 lab=o1n}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l40 lab=VDD}
T {W/L = 1/0.5 lvt: mirror output; o1n falls when INN passes HOLD} 1560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MREPP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=o1p}
C {devices/lab_pin.sym} 20 630 0 1 {name=l43 lab=fire}
C {devices/lab_pin.sym} 20 600 0 1 {name=l44 lab=VDD}
T {W/L = 1/0.5 lvt, a copy of MPOP: second gain stage of the INP side; 2.5 uA into fire at that comparator balance} -40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MREPN W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 380 600 0 0 {name=l46 lab=o1n}
C {devices/lab_pin.sym} 420 630 0 1 {name=l47 lab=fire}
C {devices/lab_pin.sym} 420 600 0 1 {name=l48 lab=VDD}
T {W/L = 1/0.5 lvt, a copy of MPON on the same node: the currents add, so fire is the OR of the two sides (a hard maximum of INP and INN)} 360 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MSK W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l49 lab=fire}
C {devices/lab_pin.sym} 780 600 0 0 {name=l50 lab=VBN}
C {devices/lab_pin.sym} 820 630 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 820 600 0 1 {name=l52 lab=VSS}
T {W/L = 1/2: ~2.5 uA sink, the mirror current at balance: fire decides at a comparator balance, the same in update and compare} 760 650 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 600 0 0 {name=XIF VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 600 0 0 {name=l53 lab=fire}
C {devices/lab_pin.sym} 1240 600 0 1 {name=l54 lab=fireb}
T {kit inverter: squares the fire node} 1160 650 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1600 600 0 0 {name=XS VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1540 580 0 0 {name=l55 lab=fireb}
C {devices/lab_pin.sym} 1540 620 0 0 {name=l56 lab=UPD}
C {devices/lab_pin.sym} 1660 600 0 1 {name=l57 lab=set}
T {set = fire and not UPD: the latch sees compares only} 1560 650 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 0 900 0 0 {name=XL1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 880 0 0 {name=l58 lab=FCLR}
C {devices/lab_pin.sym} -60 920 0 0 {name=l59 lab=qb}
C {devices/lab_pin.sym} 60 900 0 1 {name=l60 lab=q}
T {SR latch, FCLR dominant} -40 950 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 400 900 0 0 {name=XL2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 340 880 0 0 {name=l61 lab=set}
C {devices/lab_pin.sym} 340 920 0 0 {name=l62 lab=q}
C {devices/lab_pin.sym} 460 900 0 1 {name=l63 lab=qb}
T {SR latch} 360 950 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 800 900 0 0 {name=XHB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 760 900 0 0 {name=l64 lab=q}
C {devices/lab_pin.sym} 840 900 0 1 {name=l65 lab=HIT}
T {kit buffer: HIT to the logic} 760 950 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 900 0 0 {name=XIU VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 900 0 0 {name=l66 lab=UPD}
C {devices/lab_pin.sym} 1240 900 0 1 {name=l67 lab=UPDB}
T {UPDB for the charger gate} 1160 950 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1600 900 0 0 {name=XIT VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1560 900 0 0 {name=l68 lab=TRACK}
C {devices/lab_pin.sym} 1640 900 0 1 {name=l69 lab=TRACKB}
T {TRACKB} 1560 950 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 0 1200 0 0 {name=XNE VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 1180 0 0 {name=l70 lab=TRACKB}
C {devices/lab_pin.sym} -60 1220 0 0 {name=l71 lab=UPD}
C {devices/lab_pin.sym} 60 1200 0 1 {name=l72 lab=ENE}
T {ENE = TRACK and not UPD: CB1 bootstrapped (compare with 1 + eps)} -40 1250 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 1200 0 0 {name=XIE VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 1200 0 0 {name=l73 lab=ENE}
C {devices/lab_pin.sym} 440 1200 0 1 {name=l74 lab=ENEB}
T {ENEB} 360 1250 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 800 1200 0 0 {name=XND VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 740 1180 0 0 {name=l75 lab=TRACK}
C {devices/lab_pin.sym} 740 1220 0 0 {name=l76 lab=UPD}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l77 lab=END}
T {END = not TRACK and not UPD: CB2 on VZ (compare with 1 - delta)} 760 1250 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 1200 0 0 {name=XID VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 1200 0 0 {name=l78 lab=END}
C {devices/lab_pin.sym} 1240 1200 0 1 {name=l79 lab=ENDB}
T {ENDB} 1160 1250 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1600 1200 0 0 {name=XIC VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1560 1200 0 0 {name=l80 lab=CLR}
C {devices/lab_pin.sym} 1640 1200 0 1 {name=l81 lab=CLRB}
T {CLRB for the clear switch} 1560 1250 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 0 1500 0 0 {name=XG VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 1480 0 0 {name=l82 lab=fireb}
C {devices/lab_pin.sym} -60 1520 0 0 {name=l83 lab=UPDB}
C {devices/lab_pin.sym} 60 1500 0 1 {name=l84 lab=g}
T {kit or2: g low (slow charger on) only while fire = 1 and UPD = 1: the update stops where the compare trips} -40 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MSW W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l86 lab=g}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l87 lab=x}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l88 lab=VDD}
T {W/L = 0.42/0.5 slow charger switch at the source of MCS, driven by the logic level g (far from HOLD: no kick into it)} 360 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MXP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l89 lab=x}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l90 lab=g}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l92 lab=VSS}
T {grounds x whenever the slow charger is off: MCS is then reverse-biased (off)} 760 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MBP W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l93 lab=vbpl}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l94 lab=VBN}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l96 lab=VSS}
T {W/L = 0.5/2: ~1.2 uA into the chargers local bias diode} 1160 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1500 0 0 {name=MPB W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l98 lab=vbpl}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l99 lab=vbpl}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l100 lab=VDD}
T {W/L = 2/2 lvt: local bias diode of the chargers; their switched sources kick this node, not the shared VBP line of the oscillator and filter} 1560 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MCS W=0.42 L=8.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l101 lab=x}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l102 lab=vbpl}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l103 lab=y}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l104 lab=VDD}
T {W/L = 0.42/8 lvt on the local diode: ~60 nA, the slow charge that ends an update (~11 uV/ns), so the last pulse overshoots where fire stops by ~0.1 mV} -40 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=MREPF W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l106 lab=o1p}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l107 lab=fast}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l108 lab=VDD}
T {W/L = 1/0.5 lvt, a copy of MREPP into the fast node} 360 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1800 0 0 {name=MREPG W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l110 lab=o1n}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l111 lab=fast}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l112 lab=VDD}
T {W/L = 1/0.5 lvt, a copy of MREPN into the fast node} 760 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MSKF W=1.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l113 lab=fast}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l114 lab=VBN}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l116 lab=VSS}
T {W/L = 1.5/2: ~3.8 uA sink, 1.5 times MSK: fast = 1 only while o1 sits well under its balance (a crest a few mV over HOLD), so the fast charge stops short of where fire ends} 1160 1850 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1600 1800 0 0 {name=XIFF VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1560 1800 0 0 {name=l117 lab=fast}
C {devices/lab_pin.sym} 1640 1800 0 1 {name=l118 lab=fastb}
T {kit inverter: squares the fast node} 1560 1850 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 0 2100 0 0 {name=XGF VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 2080 0 0 {name=l119 lab=fastb}
C {devices/lab_pin.sym} -60 2120 0 0 {name=l120 lab=UPDB}
C {devices/lab_pin.sym} 60 2100 0 1 {name=l121 lab=gf}
T {kit or2: gf low (fast charger on) while far under the crest and UPD = 1} -40 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=MSWF W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l123 lab=gf}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l124 lab=xf}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l125 lab=VDD}
T {W/L = 0.42/0.5 fast charger switch} 360 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=MXPF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2070 0 1 {name=l126 lab=xf}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l127 lab=gf}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l128 lab=VSS}
C {devices/lab_pin.sym} 820 2100 0 1 {name=l129 lab=VSS}
T {grounds xf whenever the fast charger is off} 760 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2100 0 0 {name=MCF W=0.42 L=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l130 lab=xf}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l131 lab=vbpl}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l132 lab=y}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=l133 lab=VDD}
T {W/L = 0.42/4 lvt on the local diode: ~125 nA fast charge (~23 uV/ns), so an update from clear settles within 8 periods at 1 MHz} 1160 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2100 0 0 {name=MSH W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 2070 0 1 {name=l134 lab=y}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l135 lab=UPDB}
C {devices/lab_pin.sym} 1620 2130 0 1 {name=l136 lab=HOLD}
C {devices/lab_pin.sym} 1620 2100 0 1 {name=l137 lab=hb}
T {W/L = 0.42/0.35 lvt, series switch into HOLD, on for the whole update (UPDB), so the charge pulses do not switch it; its n-well on HB (HOLD copied): the junction on HOLD is never biased, so no leakage of either sign} 1560 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MSY W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l138 lab=y}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l139 lab=UPDB}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l140 lab=hb}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l141 lab=VSS}
T {holds y at HB outside updates: MSH sees no VDS (no channel leakage), and y carries no charge into HOLD when the next update starts} -40 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2400 0 0 {name=MCL W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l142 lab=vz}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l143 lab=CLRB}
C {devices/lab_pin.sym} 420 2430 0 1 {name=l144 lab=HOLD}
C {devices/lab_pin.sym} 420 2400 0 1 {name=l145 lab=hb}
T {W/L = 1/0.35 lvt clear switch to VZ (the zero level), n-well on HB like MSH: no junction leakage on HOLD; the charge of HOLD goes into VZ, not into the shared VCM ladder} 360 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2400 0 0 {name=CH W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2370 0 1 {name=l146 lab=HOLD}
C {devices/lab_pin.sym} 800 2430 0 1 {name=l147 lab=VSS}
T {50 x 50 um MIM, ~5 pF: the hold capacitor} 760 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2400 0 0 {name=CB1 W=4.2 L=4.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2370 0 1 {name=l148 lab=HOLD}
C {devices/lab_pin.sym} 1200 2430 0 1 {name=l149 lab=bp1}
T {4.2 x 4.2 um MIM: eps = CB1 / (CH + par) ~0.8 % (the trip of a TRACK = 1 compare sits ~1 % over the held crest): its plate bp1 on VZ in update, on HB (bootstrapped) in a TRACK = 1 compare} 1160 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2400 0 0 {name=CB2 W=11.5 L=11.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2370 0 1 {name=l150 lab=HOLD}
C {devices/lab_pin.sym} 1600 2430 0 1 {name=l151 lab=bp2}
T {11.5 x 11.5 um MIM: delta = CB2 / (all on HOLD) ~5 %; MIM ratios hold over corners and mismatch: its plate bp2 on HB in update, on VZ in a TRACK = 0 compare} 1560 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2700 0 0 {name=MS1N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l152 lab=bp1}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l153 lab=ENE}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l154 lab=hb}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l155 lab=VSS}
T {W/L = 1/0.15 lvt: bp1 to HB (transmission gate; the plate is a driven node, so its switches may leak; lvt and 1 um settle it in ~100 ns at ss_cold)} -40 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2700 0 0 {name=MS1P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 2670 0 1 {name=l156 lab=hb}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l157 lab=ENEB}
C {devices/lab_pin.sym} 420 2730 0 1 {name=l158 lab=bp1}
C {devices/lab_pin.sym} 420 2700 0 1 {name=l159 lab=VDD}
T {W/L = 1/0.35 lvt: bp1 to HB, p side} 360 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2700 0 0 {name=MZ1N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 2670 0 1 {name=l160 lab=bp1}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l161 lab=ENEB}
C {devices/lab_pin.sym} 820 2730 0 1 {name=l162 lab=vz}
C {devices/lab_pin.sym} 820 2700 0 1 {name=l163 lab=VSS}
T {bp1 to VZ} 760 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2700 0 0 {name=MZ1P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2670 0 1 {name=l164 lab=vz}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l165 lab=ENE}
C {devices/lab_pin.sym} 1220 2730 0 1 {name=l166 lab=bp1}
C {devices/lab_pin.sym} 1220 2700 0 1 {name=l167 lab=VDD}
T {bp1 to VZ, p side} 1160 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2700 0 0 {name=MS2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 2670 0 1 {name=l168 lab=bp2}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=l169 lab=ENDB}
C {devices/lab_pin.sym} 1620 2730 0 1 {name=l170 lab=hb}
C {devices/lab_pin.sym} 1620 2700 0 1 {name=l171 lab=VSS}
T {bp2 to HB} 1560 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3000 0 0 {name=MS2P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l172 lab=hb}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l173 lab=END}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l174 lab=bp2}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l175 lab=VDD}
T {bp2 to HB, p side} -40 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3000 0 0 {name=MZ2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 2970 0 1 {name=l176 lab=bp2}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l177 lab=END}
C {devices/lab_pin.sym} 420 3030 0 1 {name=l178 lab=vz}
C {devices/lab_pin.sym} 420 3000 0 1 {name=l179 lab=VSS}
T {bp2 to VZ} 360 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 3000 0 0 {name=MZ2P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 2970 0 1 {name=l180 lab=vz}
C {devices/lab_pin.sym} 780 3000 0 0 {name=l181 lab=ENDB}
C {devices/lab_pin.sym} 820 3030 0 1 {name=l182 lab=bp2}
C {devices/lab_pin.sym} 820 3000 0 1 {name=l183 lab=VDD}
T {bp2 to VZ, p side} 760 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3000 0 0 {name=MBAT W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2970 0 1 {name=l184 lab=bat}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l185 lab=VBN}
C {devices/lab_pin.sym} 1220 3030 0 1 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 1220 3000 0 1 {name=l187 lab=VSS}
T {W/L = 0.5/2: ~1.2 uA tail of the HOLD follower} 1160 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 3000 0 0 {name=MBA1 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 2970 0 1 {name=l188 lab=bad}
C {devices/lab_pin.sym} 1580 3000 0 0 {name=l189 lab=HOLD}
C {devices/lab_pin.sym} 1620 3030 0 1 {name=l190 lab=bat}
C {devices/lab_pin.sym} 1620 3000 0 1 {name=l191 lab=VSS}
T {W/L = 4/1 lvt: follower + input on HOLD} 1560 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3300 0 0 {name=MBA2 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l192 lab=hb}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l193 lab=hb}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l194 lab=bat}
C {devices/lab_pin.sym} 20 3300 0 1 {name=l195 lab=VSS}
T {W/L = 4/1 lvt: follower - input on its output HB} -40 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3300 0 0 {name=MBAL1 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3270 0 1 {name=l196 lab=VDD}
C {devices/lab_pin.sym} 380 3300 0 0 {name=l197 lab=bad}
C {devices/lab_pin.sym} 420 3330 0 1 {name=l198 lab=bad}
C {devices/lab_pin.sym} 420 3300 0 1 {name=l199 lab=VDD}
T {W/L = 2/2: mirror diode} 360 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3300 0 0 {name=MBAL2 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3270 0 1 {name=l200 lab=VDD}
C {devices/lab_pin.sym} 780 3300 0 0 {name=l201 lab=bad}
C {devices/lab_pin.sym} 820 3330 0 1 {name=l202 lab=hb}
C {devices/lab_pin.sym} 820 3300 0 1 {name=l203 lab=VDD}
T {W/L = 2/2: mirror output, HB} 760 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3300 0 0 {name=MBZT W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3270 0 1 {name=l204 lab=bzt}
C {devices/lab_pin.sym} 1180 3300 0 0 {name=l205 lab=VBN}
C {devices/lab_pin.sym} 1220 3330 0 1 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 1220 3300 0 1 {name=l207 lab=VSS}
T {W/L = 0.5/2: ~1.2 uA tail of the VCM follower} 1160 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 3300 0 0 {name=MBZ1 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 3270 0 1 {name=l208 lab=bzd}
C {devices/lab_pin.sym} 1580 3300 0 0 {name=l209 lab=VCM}
C {devices/lab_pin.sym} 1620 3330 0 1 {name=l210 lab=bzt}
C {devices/lab_pin.sym} 1620 3300 0 1 {name=l211 lab=VSS}
T {W/L = 4/1 lvt: follower + input on VCM (the pin carries no switched charge); its systematic offset is that of the HOLD follower, and the two cancel in the trip} 1560 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3600 0 0 {name=MBZ2 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l212 lab=vz}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l213 lab=vz}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l214 lab=bzt}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l215 lab=VSS}
T {W/L = 4/1 lvt: follower - input on its output VZ} -40 3650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3600 0 0 {name=MBZL1 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3570 0 1 {name=l216 lab=VDD}
C {devices/lab_pin.sym} 380 3600 0 0 {name=l217 lab=bzd}
C {devices/lab_pin.sym} 420 3630 0 1 {name=l218 lab=bzd}
C {devices/lab_pin.sym} 420 3600 0 1 {name=l219 lab=VDD}
T {W/L = 2/2: mirror diode} 360 3650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3600 0 0 {name=MBZL2 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3570 0 1 {name=l220 lab=VDD}
C {devices/lab_pin.sym} 780 3600 0 0 {name=l221 lab=bzd}
C {devices/lab_pin.sym} 820 3630 0 1 {name=l222 lab=vz}
C {devices/lab_pin.sym} 820 3600 0 1 {name=l223 lab=VDD}
T {W/L = 2/2: mirror output, VZ} 760 3650 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 3600 0 0 {name=CW1 value=3f m=1}
C {devices/lab_pin.sym} 1200 3570 0 1 {name=l224 lab=o1p}
C {devices/lab_pin.sym} 1200 3630 0 1 {name=l225 lab=VSS}
T {wire load estimate} 1160 3650 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 3600 0 0 {name=CW5 value=3f m=1}
C {devices/lab_pin.sym} 1600 3570 0 1 {name=l226 lab=o1n}
C {devices/lab_pin.sym} 1600 3630 0 1 {name=l227 lab=VSS}
T {wire load estimate} 1560 3650 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3900 0 0 {name=CW2 value=3f m=1}
C {devices/lab_pin.sym} 0 3870 0 1 {name=l228 lab=HOLD}
C {devices/lab_pin.sym} 0 3930 0 1 {name=l229 lab=VSS}
T {wire load estimate} -40 3950 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 3900 0 0 {name=CW3 value=5f m=1}
C {devices/lab_pin.sym} 400 3870 0 1 {name=l230 lab=hb}
C {devices/lab_pin.sym} 400 3930 0 1 {name=l231 lab=VSS}
T {wire load estimate (with the n-wells of MSH and MCL)} 360 3950 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 3900 0 0 {name=CW4 value=3f m=1}
C {devices/lab_pin.sym} 800 3870 0 1 {name=l232 lab=vz}
C {devices/lab_pin.sym} 800 3930 0 1 {name=l233 lab=VSS}
T {wire load estimate} 760 3950 0 0 0.2 0.2 {}
