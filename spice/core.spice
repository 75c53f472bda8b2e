* bident_sine_core: every analog block of bident-sine and the kit buffers that carry the
* logic's outputs into it; the logic itself (cal_ctrl) is added by the top, bident_sine.
* Needs spice/osc.spice, spice/biquad.spice, spice/filter.spice and the leaves.
*
* Ports:
*   VDD_BIAS, VDD_OSC, VDD_DAC, VDD_FILT, VDD_PKD, VDD_BUF
*              supply, 1.62 .. 1.98 V, one port a block so that a bench can measure each
*              block's current (the top ties them into the one VDD pin)
*   VSS        ground
*   ITUN       in, tuning current INTO the pin, 0.1 .. 5 uA; f_osc 0.51 .. 0.64 MHz/uA at tt (5 and
*              0.1 uA), 0.36 .. 0.92 MHz/uA over the corners and the pin range (osc_span by signoff
*              sim, schematic, docs/notes/filter-dac-copy-cascode.md), so I_TUN is set to the wanted
*              tone on each part
*   IREF       in, reference current INTO the pin, 5 uA
*   CAPSEL     in, CMOS: 0 = 100 kHz .. 1 MHz
*   RST_N      in, CMOS, active low: oscillator precharged, latch in its start state
*   CI0..CI5   in, CMOS: the code from the logic (or held by a bench), buffered here
*   CLR_I, TRACK_I, FCLR_I, UPD_I
*              in, CMOS: the detector's controls from the logic, buffered here
*   FINP, FINN in, the filter's input: the top ties them to VCP/VCN; an AC bench drives them
*   VCP, VCN   out, the oscillator's capacitor nodes (differential triangle)
*   OUTP, OUTN out, the sine (biquad 3's node 1); the pin load is outside, 0.5 pF a side
*   TONE       out, CMOS square wave at f_osc (kit buffer in scc)
*   HIT        out, CMOS, the detector's comparison
*   B0..B5     out, CMOS: the buffered code (the CODE pins)
.subckt bident_sine_core VDD_BIAS VDD_OSC VDD_DAC VDD_FILT VDD_PKD VDD_BUF VSS ITUN IREF
+ CAPSEL RST_N CI0 CI1 CI2 CI3 CI4 CI5 CLR_I TRACK_I FCLR_I UPD_I FINP FINN VCP VCN OUTP OUTN
+ TONE HIT B0 B1 B2 B3 B4 B5
xbias VDD_BIAS VSS IREF VBP VH VCM VL bias
xosc  VDD_OSC VSS ITUN ITUN_CP RST_N CAPSEL IREF VBP VH VCM VL VCP VCN TONE osc
xdac  VDD_DAC VSS ITUN_CP B0 B1 B2 B3 B4 B5 ICP dac6
xfilt VDD_FILT VSS FINP FINN OUTP OUTN CAPSEL IREF VBP VCM ICP filter
xpkd  VDD_PKD VSS OUTP OUTN CLR TRACK FCLR UPD HIT IREF VBP VCM pkdet
* kit buffers: the logic's outputs (or a bench's held levels) into the analog blocks
xbc0 CI0 VSS VSS VDD_BUF VDD_BUF B0 sky130_fd_sc_hd__buf_2
xbc1 CI1 VSS VSS VDD_BUF VDD_BUF B1 sky130_fd_sc_hd__buf_2
xbc2 CI2 VSS VSS VDD_BUF VDD_BUF B2 sky130_fd_sc_hd__buf_2
xbc3 CI3 VSS VSS VDD_BUF VDD_BUF B3 sky130_fd_sc_hd__buf_2
xbc4 CI4 VSS VSS VDD_BUF VDD_BUF B4 sky130_fd_sc_hd__buf_2
xbc5 CI5 VSS VSS VDD_BUF VDD_BUF B5 sky130_fd_sc_hd__buf_2
xbclr CLR_I VSS VSS VDD_BUF VDD_BUF CLR sky130_fd_sc_hd__buf_2
xbtrk TRACK_I VSS VSS VDD_BUF VDD_BUF TRACK sky130_fd_sc_hd__buf_2
xbfcl FCLR_I VSS VSS VDD_BUF VDD_BUF FCLR sky130_fd_sc_hd__buf_2
xbupd UPD_I VSS VSS VDD_BUF VDD_BUF UPD sky130_fd_sc_hd__buf_2
* wire load estimates of the lines that run between blocks (about 100 um of metal 2 each)
cw_iref IREF VSS 20f
cw_vbp  VBP  VSS 20f
cw_vcm  VCM  VSS 20f
cw_icp  ICP  VSS 30f
cw_itcp ITUN_CP VSS 10f
cw_outp OUTP VSS 10f
cw_outn OUTN VSS 10f
.ends
