filter_powerup: the filter from a supply ramp at the smallest current, I_TUN = 0.1 uA, code 0 (D18)
* Row filter_powerup (dead_cases <= 0). The core's own instance (bias, oscillator held in reset,
* dac6, the filter, the detector and the kit buffers: the DAC's input ITUN_CP from vi_conv as on the
* chip) with the 0.5 pF a side pin load. IREF 5 uA and ITUN 0.1 uA flow from a bench source from
* the start; the code pins and CAPSEL at 0, RST_N low, the detector's controls held as in the AC
* decks (no clear, tracking, HIT clear off, update on). The filter's input is a small tone about
* VDD/2 from behavioural sources that follow the supply: 0.1 V a side (0.2 V differential peak) at
* 37.8 kHz, eq. (5)'s f0 at code 0 and 0.1 uA (0.9 a k I_TUN / (2 I_B R1 C_o), k = 0.7).
* Three cases, each a transient of the same sample from every node at 0 V (alterparam and reset
* between them keep its mismatch):
*   ramp  VDD 0 -> {vdd} in 10 us (0.1 .. 10.1 us), to 250 us
*   slow  VDD 0 -> {vdd} in 200 us, to 350 us
*   dip   the 10 us ramp, then at 120 us VDD falls to 0 V in 1 us, stays there 5 us, returns in 1 us;
*         to 280 us
* (signoff sim at ss_cold, 10 seeds: the filter wakes 53 .. 61 us after the 10 us ramp and 6 .. 7 us
* after the dip, docs/notes/filter-dead-op.md; each window starts 60 us or more after the wake)
* benches/lib/powerup.py (post) reads filter_powerup_<case>.txt: over the last three whole tone
* periods of each record the output amplitude, the output common mode against VDD/2 and the six
* CMFB lines; a case is dead when the output is under 1 % of the input or its common mode is more
* than 0.15 V from VDD/2. dead_cases counts them; amp_mv, cmfb_min_v, cmfb_max_v and wake_us (the
* time from the supply's arrival until the output common mode stays within 0.15 V of VDD/2) stand
* beside it. Time step at most 1/50 of the tone's period (the half peak-to-peak within 0.2 %).
* The filter's power-up at 0.1 uA: dac6's VN array charges from I_TUN's copy, then its output
* cascode and the ICP line take I_C, and only then do the OTA output tails lift the filter's nodes
* from 0 V against the CMFB sinks (docs/notes/filter-dead-op.md).

.param tr=10u td=1 tdip=5u fin=37.8k ain=0.1
* the supply: a ramp of tr from 0.1 us; with td < 1 s, a dip to 0 V at td for tdip (1 us edges)
VDD vdd 0 PWL(0 0 0.1u 0 {0.1u+tr} {vdd} {td} {vdd} {td+1u} 0 {td+1u+tdip} 0 {td+2u+tdip} {vdd})
* IREF and ITUN: bench currents into the pins from their own source, flowing from the start
VBCH vbch 0 3.3
IIREF vbch iref 5u
RIREF vbch iref 100meg
IITUN vbch itun 0.1u
RITUN vbch itun 100meg
CITUN itun 0 1p
* the filter's input: the tone about VDD/2, following the supply
BFINP finp 0 V = v(vdd)/2 + {ain}*sin(6.283185307*{fin}*time)
BFINN finn 0 V = v(vdd)/2 - {ain}*sin(6.283185307*{fin}*time)

.include $ROOT/spice/osc.spice
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/filter.spice
.include $ROOT/spice/core.spice

* RST_N, CAPSEL, the code pins, CLR_I and FCLR_I at 0 V; TRACK_I and UPD_I on the supply
xcore vdd vdd vdd vdd vdd vdd 0 itun iref 0 0 0 0 0 0 0 0 0 vdd 0 vdd finp finn vcp vcn outp outn
+ tone hit b0 b1 b2 b3 b4 b5 bident_sine_core
* pin load: 0.5 pF a side (the next stage's gate)
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p

.save v(vdd) v(finp) v(finn) v(outp) v(outn) v(xcore.xfilt.k1n1) v(xcore.xfilt.k1n2)
+ v(xcore.xfilt.k2n1) v(xcore.xfilt.k2n2) v(xcore.xfilt.k3n1) v(xcore.xfilt.k3n2)

.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=8
tran 529n 250u 0 529n uic
wrdata filter_powerup_ramp.txt v(vdd) v(finp) v(finn) v(outp) v(outn) v(xcore.xfilt.k1n1) v(xcore.xfilt.k1n2) v(xcore.xfilt.k2n1) v(xcore.xfilt.k2n2) v(xcore.xfilt.k3n1) v(xcore.xfilt.k3n2)
destroy all
alterparam tr=200u
reset
tran 529n 350u 0 529n uic
wrdata filter_powerup_slow.txt v(vdd) v(finp) v(finn) v(outp) v(outn) v(xcore.xfilt.k1n1) v(xcore.xfilt.k1n2) v(xcore.xfilt.k2n1) v(xcore.xfilt.k2n2) v(xcore.xfilt.k3n1) v(xcore.xfilt.k3n2)
destroy all
alterparam tr=10u
alterparam td=120u
reset
tran 529n 280u 0 529n uic
wrdata filter_powerup_dip.txt v(vdd) v(finp) v(finn) v(outp) v(outn) v(xcore.xfilt.k1n1) v(xcore.xfilt.k1n2) v(xcore.xfilt.k2n1) v(xcore.xfilt.k2n2) v(xcore.xfilt.k3n1) v(xcore.xfilt.k3n2)
.endc
.end
