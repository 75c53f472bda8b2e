* filter: sixth-order bandpass of bident-sine: three Tow-Thomas biquads, synchronously tuned
* (every Gm from the same ICP line, eq. 2 and 3; Q = sqrt 2 each). Needs spice/biquad.spice.
*
* Ports:
*   VDD, VSS   supply, 1.62 .. 1.98 V and 0 V
*   INP, INN   in, the oscillator's capacitor nodes VCP/VCN: differential triangle, each node
*              0.4 VDD .. 0.6 VDD; loaded by ota_in's gates only
*   OUTP, OUTN out, biquad 3's node 1: the sine, ~100 mV peak differential, common mode VDD/2.
*              The pin load (0.5 pF a side, placed by the bench or the top) and the peak
*              detector's input (~30 fF a side) are counted in biquad 3's C1: its MIM is sized
*              for 2 pF - 0.5 pF - 0.03 pF = 1.47 pF in total a side.
*   CAPSEL     in, CMOS: 0 = 100 kHz .. 1 MHz, 1 = every C1 and C2 x10
*   VBN        in, bias NMOS gate line: not used by this cut (the OTA tails run from VBT, a
*              lower-overdrive line made from VBP inside ota_in); kept for the interface
*   VBP        in, bias PMOS gate line: one 5 uA unit into ota_in's tail diode (VBT)
*   VCM        in, VDD/2 from bias: CMFB reference
*   ICP        in, from dac6: PMOS gate line carrying I_C = a k I_TUN units
.subckt filter VDD VSS INP INN OUTP OUTN CAPSEL VBN VBP VCM ICP
xcore VDD VSS INP INN OUTP OUTN CAPSEL VBN VBP VCM ICP K1N1 K1N1 K1N2 K1N2 K2N1 K2N1 K2N2 K2N2
+ K3N1 K3N1 K3N2 K3N2 filter_core
.ends

* filter_core: the filter with each CMFB loop's two ends as ports (KbOn: biquad b's node n
* cmfb output; KbGn: the sinks' gate line on that node). filter ties each pair into one net;
* the cmfb bench breaks one pair at a time to measure that loop with every OTA in place.
.subckt filter_core VDD VSS INP INN OUTP OUTN CAPSEL VBN VBP VCM ICP K1O1 K1G1 K1O2 K1G2
+ K2O1 K2G1 K2O2 K2G2 K3O1 K3G1 K3O2 K3G2
xb1 VDD VSS INP INN M1P M1N CAPSEL VBT VBP VCM ICP K1O1 K1G1 K1O2 K1G2 biquad_in c1w=30 c1bw=90
* biquad 2: the drawn cell biquad2 (layout/biquad.tcl; its extracted netlist in every bench, its
* schematic spice/biquad2.spice, the devices of biquad with C1/C2 from one MIM unit)
xb2 VDD VSS M1P M1N M2P M2N CAPSEL VBT VCM ICP K2O1 K2G1 K2O2 K2G2 biquad2
* biquad 3: C1 MIM 26 x 26 um (1.37 pF) + ~0.1 pF of parasitics = 1.47 pF; bank sized for
* 20 pF in total with the load at CAPSEL = 1
xb3 VDD VSS M2P M2N OUTP OUTN CAPSEL VBT VCM ICP K3O1 K3G1 K3O2 K3G2 biquad c1w=26 c1bw=96
.ends
