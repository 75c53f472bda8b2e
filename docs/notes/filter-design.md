# filter: design numbers and first-cut figures

The sixth-order bandpass (three Tow-Thomas biquads of current-division OTAs), its CMFB loops and
the 6-bit DAC that biases it. Equations are those of `architecture.md` (eq. 2 .. 6). Every figure
below is from the **schematic** (xschem netlists of the leaves, kit models), one nominal sample,
run with `signoff sim build/dev/filter.toml BENCH --corner C` (a scratch configuration listing the
leaf cells and these benches). Nothing here is from an extracted layout or from the model.

## Cells and levels

| file | what | ports |
|---|---|---|
| `xschem/ota.sch` | current-division OTA (Gm2, Gm3, Gm4 and Gm1 of biquads 2, 3) | VDD VSS INP INN OUTP OUTN VBT ICP VCMFB |
| `xschem/ota_in.sch` | the same cell with R_S / g1 (Gm1 of biquad 1), and the tail line VBT | VDD VSS INP INN OUTP OUTN VBP ICP VCMFB VBT |
| `xschem/cmfb.sch` | one CMFB loop of one integrating node (a separate leaf: one loop a node, design review R10) | VDD VSS OUTP OUTN VCM ICP VCMFB |
| `xschem/dac6.sch` | binary-weighted DAC of eq. (4): I_C = a k I_TUN on the PMOS gate line ICP | VDD VSS ITUN_CP B0 B1 B2 B3 B4 B5 ICP |
| `spice/biquad.spice` | `biquad_core` (Gm2, Gm3, Gm4, C1, C2, CAPSEL banks, two cmfb), `biquad` (+ ota as Gm1), `biquad_in` (+ ota_in) | see its header |
| `spice/filter.spice` | `filter` (the interface) over `filter_core` (the same with each CMFB loop's two ends as ports, for the cmfb bench) | VDD VSS INP INN OUTP OUTN CAPSEL VBN VBP VCM ICP |

Port meanings: INP/INN the oscillator's capacitor nodes; OUTP/OUTN biquad 3's node 1 (the pin
load, 0.5 pF a side, is outside); ICP the DAC's PMOS gate line, each OTA and CMFB tail mirrors it;
VBT the OTAs' tail line, an nfet_01v8 8/2 diode in ota_in fed by one 5 uA VBP unit; VCMFB the sink
gate line of one node. VBN is a port of `filter` for the interface but is not used by this cut.

## Design numbers

- Gm = i_side/(v_d/2) = 2 (I_C/I_B)/R_S (eq. 2, half circuit), I_B = 5 uA, I_C = a k I_TUN,
  a = 1.11, k = 0.7 + 0.7 code/63 (eq. 4). At I_TUN = 2 uA, code 27: I_C = 2.22 uA, Gm = 8.9 uS.
- OTA: input pair nfet_01v8_lvt 16/0.5, one 5 uA tail a side (8/2 on VBT), R_S between the sources;
  translinear diodes P1/P2 and output pair P3/P4 pfet_01v8_lvt 100/0.5 (wells on their sources),
  output tail 2 I_C (two 16/2 ICP units), PMOS cascodes 20/0.5 (gate VC = Y - VSG of a 2/2 diode),
  sinks nfet_01v8 2/2 on VCMFB, RY = 22 kohm from VDD carrying 2 I_B + I_X.
- R_S drawn: ota 0.69/151 um res_high_po (72 kohm); the input pair's 2/gm (~14 kohm) and the
  translinear and mirror errors make up the rest, so that f0 sits on eq. (5) at tt, code 27.
  ota_in 0.69/349 um (166 kohm): g1 = Gm1/Gm2 ~ 0.5 (biquad 1 reads -7.1 dB at its peak at tt),
  which with the ~1.0 dB lost in each biquad to output conductance (biquads 2 and 3 read -1.0 dB)
  gives the filter gain of eq. (6) (g1 = 0.34, -9.4 dB at f0; -9.1 dB at tt).
- C1 MIM 30 x 30 um (1.82 pF) + node parasitics ~ 2 pF; C2 21 x 21 um (0.89 pF) ~ 1 pF. Biquad 3's
  C1 MIM 26 x 26 um (1.37 pF): with its parasitics ~1.47 pF = 2 pF - 0.5 pF (pin load) - 0.03 pF
  (peak detector's input, the figure used). CAPSEL banks: nine times C1 and C2 (90, 96 and 64 um
  squares) switched to VSS by nfet_01v8 4/0.15; not simulated with CAPSEL = 1 yet.
- CMFB: two PMOS lvt sense pairs (8/1) of OUTP and OUTN against VCM, tails I_C/2 each (8/2 ICP
  units), the VCM halves into an nfet 1/2 diode whose gate is VCMFB; each OTA sink (2/2) takes I_C.
  Every current in the loop scales with I_C, so the margin holds over the control range.
- dac6: PMOS lvt 16/4 diode at ITUN_CP (sources I_TUN); a 16/4 copy into an 81-unit nfet 2/4 diode
  array; output units: 63 fixed + 2^j for bit j (each array one instance with mult = its units), each bit behind an
  nfet 4/0.5 switch; an NMOS cascode (24/1, biased by a third I_TUN copy through 40/1 and 20/1
  diodes) holds the unit drains at the array's VDS; I_C into a PMOS lvt 16/2 diode (ICP).
  I_C = (63 + code)/81 I_TUN = 1.11 (0.7 + 0.7 code/63) I_TUN.

## Figures (schematic)

| bench | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| filter_ac (I_TUN 2 uA, code 27) | f0_khz | 998.4 | 860.0 | 1030.3 |
| | f0_ratio_eq5 | 0.999 | 0.861 | 1.031 |
| | gain_db (eq. 6: -9.4) | -9.14 | -10.84 | -8.42 |
| | idd_filter_ua | 206.7 | 191.1 | 219.5 |
| | idd_dac_ua | 8.35 | 8.22 | 8.45 |
| cmfb (I_TUN 0.1 and 5 uA, code 27) | pm_deg (row cmfb_pm, >= 55) | 65.0 | 74.0 | 64.4 |
| ota_lin (+-150 mV, 1 MHz, I_C 2.22 uA) | hd3_dbc (budget <= -58) | -61.5 | -58.9 | -59.5 |
| | gm_us | 7.99 | 7.75 | 7.27 |
| | gm_ratio_eq2 (R_S = 100 kohm) | 0.899 | 0.873 | 0.818 |
| ota_in_tri (real oscillator, I_TUN 2 uA) | tail_margin_mv | 118 (120 .. 123 in earlier runs of the oscillator netlist, which was still changing) | not run | 245 |
| | pair_margin_mv | 617 | not run | 850 |
| | compression_db | 0.02 | not run | -0.02 |
| | cin_ff (input capacitance a side) | 16.2 | not run | 16.2 |

cmfb at tt, by loop (deg): node 1 of each biquad 77.2 (I_TUN 0.1 uA) and 65.0 .. 65.4 (5 uA);
node 2 86.1 and 81.2. Node 1, with three OTAs on it, is the worst, at the highest control current.

ota_in_tri could not run at ss_cold: the oscillator's own operating point does not converge at
ss_cold yet (its osc_span bench fails the same way). A scratch copy of the bench with the
oscillator replaced by PWL ramps (0.4 .. 0.6 VDD at 1 MHz behind 100 kohm and 2 pF) gave, at
ss_cold: tail 78 mV, pair 474 mV, compression 0.07 dB, 16.6 fF; at tt: tail 190 mV.

Scratch runs outside the benches (schematic, tt):
- filter_ac at I_TUN = 0.4 uA (200 kHz), code 27: f0 243.8 kHz, f0_ratio_eq5 1.22, gain -10.8 dB,
  filter current 154 uA.
- ota_lin at I_C = 0.444 uA, 200 kHz: hd3 -51.7 dBc, Gm 1.06 of eq. (2); at I_C = 5.55 uA, 1 MHz:
  -60.9 dBc, 0.81 of eq. (2).
- dac6 alone, I_TUN 2 uA, ideal bit levels, I_C into a 16/2 diode at 0.3 V: 1.556 uA (code 0),
  2.218 uA (27), 3.098 uA (63); monotonic; largest step error 0.003 LSB (nominal devices, no
  mismatch: the DNL over mismatch seeds is not run).

## Supply current (tt, I_TUN 2 uA, code 27)

Filter 206.7 uA: twelve OTAs at 2 I_B + 2 I_C + I_X ~ 15.6 uA (ota_in 20.6 uA with its VBT diode),
six cmfb at I_C ~ 2.3 uA. DAC 8.35 uA (3 I_TUN + I_C). The filter is 27 uA over its line of
180 uA in `architecture.md` (12 OTAs); the design total (277 uA) has 103 uA of room under the
380 uA row. The cascode bias (I_X, 12 x 1.25 uA) and the CMFB tails are where it can be cut.

## Not met or not yet done

- Gm law over the control range: f0/eq. (5) is 1.22 at I_TUN 0.4 uA (200 kHz) against 1.00 at
  2 uA: the translinear devices are in moderate inversion at I_B = 5 uA (gm/Id ~ 19 of 26), so the
  division I_C/I_B is not exact away from the design centre. Inside the DAC's usable reach
  (x0.77 .. x1.33) at tt; at the edge of the tracking budget x0.80 .. x1.25.
- OTA HD3 at low control current: -51.7 dBc at I_C = 0.44 uA (200 kHz), +-150 mV, against the
  -58 dBc budget (same cause). At 1 MHz the budget holds at all three corners.
- ota_in_tri at ss_cold (the oscillator does not start its operating point there yet).
- The CMFB tail has ~0.13 V of VSD at ss_cold at rest (note filter-cmfb-headroom.md).
- DNL over mismatch, CAPSEL = 1, the 1.62 V / 105 C crossings: not run.
- Filter current over its block line (above).

## Design failures met

- `filter-ota-output-resistance.md`: gain -30.8 dB at tt, OTA output resistance; cascodes.
- `filter-dac-dibl.md`: dac6 18 % high; DIBL in weak inversion; NMOS cascode.
- `filter-ota-in-tail-margin.md`: tails out of saturation (ota_in at the trough, inner OTAs at
  ss_cold); low-overdrive tail line VBT.
- `filter-cmfb-headroom.md`: nodes latched high at ss_cold; CMFB sense pairs in weak inversion.

## Tests of the measurements

`tests/test_measures.py` (plain unittest, ngspice only) runs the measure lines of `cmfb.sp`,
`ota_lin.sp`, `filter_ac.sp` and `ota_in_tri.sp` (taken from the decks between their
`* --- measure:` markers) on cases in `tests/cases/` with known answers: a two-pole loop (phase
margin within 1 deg of the value computed from its elements, also at twice the gain and at light
and heavy forward loads), the worst of twelve margins in several orders, a current of known
harmonics, a parallel-RLC bandpass of known centre and gain, and waveforms of known minima and
fundamental; and inputs that must fail (no crossing, a missing margin, no fundamental, no peak in
the sweep).
