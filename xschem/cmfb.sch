v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: the common-mode loop of one integrating node (design review R10).
Senses the node once (OUTP, OUTN against VCM, two PMOS pairs) and drives VCMFB, the gate line
of the output sinks of every OTA on that node (three on node 1, one on node 2). Its tails are
I_DAC/2 copies from ICP (the OTAs' I_C is 2 I_DAC), so every pole and the crossover scale with the
code and I_TUN and the phase margin holds over the control range. Current: I_DAC = 2.2 uA at 1 MHz.} -40 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=VCM}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=ICP}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=VCMFB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MTA W=8 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ICP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=TA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {Tail A, W/L = 8/2 lvt: half the ICP unit (16/2), I_DAC/2} 40 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MTB W=8 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=ICP}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=TB}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=VDD}
T {Tail B, I_DAC/2, matched to TA} 40 196 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=MPA W=8 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 lab=TA}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=OUTP}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 lab=VDD}
T {Sense pair A, W/L = 8/1 lvt: near weak inversion, VSG ~ |Vt| so the tail keeps VSD >= 0.15 V at 1.62 V and -40 C (at W/L = 1/2 the tail fell out of saturation at ss_cold and the nodes latched high); ~15 fF on the node} 40 356 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=MPB W=8 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 lab=TA}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=VCM}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 lab=VCMFB}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=VDD}
T {Reference side of pair A: the VCM half feeds the diode, so a high CM raises the sinks (negative feedback)} 40 516 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=MPC W=8 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l17 lab=TB}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 lab=OUTN}
C {devices/lab_pin.sym} 20 670 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 lab=VDD}
T {Sense pair B, matched to PA} 40 676 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MPD W=8 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 lab=TB}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 lab=VCM}
C {devices/lab_pin.sym} 20 830 0 1 {name=l23 lab=VCMFB}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 lab=VDD}
T {Reference side of pair B, matched to PB} 40 836 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MND W=0.5 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l25 lab=VCMFB}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 lab=VCMFB}
C {devices/lab_pin.sym} 20 990 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 lab=VSS}
T {Diode, W/L = 0.5/1: I_DAC/2 at balance; the ota sinks (2/1) have four times its W/L at the same length, so each takes I_C = 2 I_DAC (ota_in's 1/1: I_DAC). At L = 2 against the sinks' 1 the ratio fell ~2x at 105 C and the nodes' common mode rose 100 mV (docs/notes/filter-current-plan.md)} 40 996 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1120 0 0 {name=CWV value=5f}
C {devices/lab_pin.sym} 0 1090 0 1 {name=l29 lab=VCMFB}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l30 lab=VSS}
T {wire load estimate, 5 fF (the line runs to every OTA of the node)} 40 1156 0 0 0.2 0.2 {}
