* osc: the triangle relaxation oscillator of bident-sine (architecture.md, eq. 1).
*   f_osc = I_TUN / (2 I_B R1 C_o) = 0.5 MHz/uA: 100 kHz at 0.2 uA, 1 MHz at 2 uA (CAPSEL = 0).
* Ports:
*   VDD      supply       1.62 .. 1.98 V
*   VSS      ground       0 V
*   ITUN     in           tuning current INTO the pin, 0.1 .. 5 uA (into an nfet diode, ~0.8 V)
*   ITUN_CP  out          sinks a 1:1 copy of I_TUN from the DAC's pfet diode (node at VDD - 0.4 .. 0.8 V)
*   RST_N    in, CMOS     0: VCP precharged to VL, VCN to VH, slope-control latch in its start state
*   CAPSEL   in, CMOS     1: C_o x10 (the 10 .. 100 kHz range, later work)
*   VBN      in, bias     IREF gate line from bias (5 uA nfet_01v8 W/L = 2/2 unit)
*   VBP      in, bias     pfet gate line from bias (5 uA pfet_01v8_lvt W/L = 8/2 unit)
*   VH VL    in, bias     thresholds from bias's own string for the oscillator: V_A +- I_B R_U, 0.36 V apart
*                         at typical, V_A = VDD/2 (gates, and the reset precharge)
*   VCM      in, bias     not used: osc_cm takes its reference from VH and VL (docs/notes/osc-shared-ladder.md);
*                         kept for the interface
*   VCP VCN  out          capacitor nodes: the differential triangle, each VL <-> VH, half a period apart;
*                         load: ota_in's input pair (~20 fF per side)
*   TONE     out, CMOS    square wave at f_osc (kit buffer) to the calibration logic
* Blocks: vi_conv (current-division V-I converter), four cmp (VCP/VCN against VH/VL), scc (latch),
* capbank (steering switches, C_o, CAPSEL bank, precharge), osc_cm (common-mode loop).
* Ideal capacitors here are wire load estimates only.
* Simulator setting for the oscillator (docs/notes/osc-latch-timestep.md): the SR latch's and the
* gates' nodes swing a few fC (5 fF x 1.8 V), under ngspice's default charge tolerance (chgtol =
* 1e-14 C), so the time-step control did not look at them. A step that spans a comparator's fast
* rise can land the latch on its metastable root with both its inputs inactive, and at a step of ns
* (>> the latch's ps) the implicit integration then holds it there (runt TONE bursts). chgtol =
* 1e-16 C lowers the odds; it does not remove them (the note lists the steps at which they remain).
* It applies to every deck that includes this file.
.option chgtol=1e-16
.subckt osc VDD VSS ITUN ITUN_CP RST_N CAPSEL VBN VBP VH VCM VL VCP VCN TONE
xvi   VDD VSS ITUN ITUN_CP VBN VBP VH VL isrc isnk itrim itp iti itc vi_t vi_t vi_b vi_b vi_conv
xcph  VDD VSS VCP VH  VBN cph cmp
xcpl  VDD VSS VL  VCP VBN cpl cmp
xcnh  VDD VSS VCN VH  VBN cnh cmp
xcnl  VDD VSS VL  VCN VBN cnl cmp
xscc  VDD VSS cph cpl cnh cnl RST_N q qb TONE scc
xcap  VDD VSS isrc isnk q qb RST_N CAPSEL VH VL VCP VCN capbank
xcm   VDD VSS VCP VCN VH VL VBN VBP itrim itp iti itc RST_N osc_cm
* wire load estimates
cwvcp  VCP  VSS 10f
cwvcn  VCN  VSS 10f
cwsrc  isrc VSS 5f
cwsnk  isnk VSS 5f
cwq    q    VSS 5f
cwqb   qb   VSS 5f
cwcph  cph  VSS 2f
cwcpl  cpl  VSS 2f
cwcnh  cnh  VSS 2f
cwcnl  cnl  VSS 2f
cwtrim itrim VSS 3f
cwtp   itp  VSS 3f
cwti   iti  VSS 3f
cwtc   itc  VSS 3f
.ends osc
