bident-sine: a self-calibrating sine excitation generator, 100 kHz .. 1 MHz, THD <= -42 dBc at the
nominal corners, at transistor level on SKY130A at 1.8 V (1.62 .. 1.98 V, -40 .. 105 C), for an
impedance-spectroscopy chip that measures fluid conductivity and electrode fouling.

A triangle relaxation oscillator, tuned by a current, feeds a sixth-order Gm-C bandpass (three
Tow-Thomas biquads of current-division OTAs) whose bias is a DAC-scaled copy of the same
current, so the filter tracks the oscillator; a peak detector and a SystemVerilog search pick
the DAC code, so no one aligns it.

## Block diagram

    IREF --> bias --(I_B, V_H, V_CM, V_L)--> every block
    ITUN --> vi_conv --(+-I_chg)--> capbank <--> scc (4 cmp, SR latch) <-- RST_N
                          osc_cm <-->  |  VCP/VCN, triangle +-dV     |--> TONE --> cal_ctrl
    ITUN --> dac6 --(k I_TUN to 12 OTAs)--> filter (3 biquads) --> OUTP/OUTN
               ^ CODE[5:0]                             |
    START, CLK, RST_N --> cal_ctrl <------ HIT ------ pkdet
                            |--> CLR, TRACK, FCLR --> pkdet
                            +--> DONE, CODE[5:0]
    CAPSEL --> capbank, biquads

## Pins

| pin | dir | level and meaning |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 .. 1.98), 0 V |
| ITUN | in, current into the pin | tuning current 0.1 .. 5 uA; f_osc 0.51 .. 0.64 MHz/uA at tt (5 and 0.1 uA), 0.36 .. 0.92 MHz/uA over the corners and the pin range (osc_span by signoff sim, schematic, docs/notes/filter-dac-copy-cascode.md), so I_TUN is set to the wanted tone on each part |
| IREF | in, current into the pin | bench reference current, 5 uA |
| CAPSEL | in, CMOS | 0: 100 kHz .. 1 MHz; 1: capacitors x10 (the 10 .. 100 kHz range, later work) |
| START | in, CMOS | a rising edge starts a calibration |
| RST_N | in, CMOS, async | low: logic idle with code 27, DONE = 0, oscillator precharged. Must be held low at power-up until VDD has settled: the logic's flops have no power-on reset and the oscillator's start state (precharge, latch) is set by RST_N alone, so neither has a defined start without it. The whole bench releases it 1 us after a 1 us supply ramp (rows main and main_logic met at tt, ss_cold and ff_hot, sign-off run at e56524f) |
| CLK | in, CMOS | slow clock, 1 MHz +-10 % |
| OUTP, OUTN | out | differential sine, common mode VDD/2, load 0.5 pF per side |
| DONE | out | 0 from reset, START or a CAPSEL edge until a search ends |
| CODE[5:0] | out | the DAC code in use |

## Results

![The whole generator from power-up at tt: the sine at the reset code, START at 20 us, the
search's first steps; below, the spectrum of the 8 periods before START](docs/plots/whole_tt.png)

`docs/plots/whole_tt.png`: made by `tools/plot_sine.py` from the `whole` bench's record at tt of the
signoff run of `.ci/run` on a clean clone at commit 7d22271, schematic with biquad 2 extracted: THD
-52.57 dBc, 117.3 mV, 6 code steps in the record. `make sim` makes the same plot in build/sim/ (run on a
clean clone with an empty HOME at commit 1a76690: 13.1 min wall, `make deps` installed matplotlib).

The table below is from the clean-clone CI run at e56524f, before the filter's current plan
(docs/notes/filter-current-plan.md) and biquad 2's redraw; no CI run of the present tree has
finished (signoff/pending, ci_time). The present design's figures, each with its run, are in
docs/review.md (D11 .. D18) and docs/notes/filter-current-plan.md.

<!-- results: begin (written by tools/summary.py from the last signoff run; do not edit) -->
From `signoff run signoff/bident_sine.toml` at commit e56524f, 2026-12-23 19:27 UTC: xschem netlists of the leaves and kit models; biquad 2 of the filter from its extracted layout (capacitance only) wherever a bench holds the filter, as the netlist column says. Rows search and model_amp are from the real-number model (model/, its parameters written by benches/model_search.py from block runs; the netlist column's word is signoff's); the logic rows from Icarus and OpenROAD; the rest from transistors. A row with samples gives the nominal figure and, in brackets, the range over its fixed mismatch seeds. Only SIGNOFF PASS signs off; what is not met stands in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | unit | netlist | status |
|---|---|---|---|---|---|---|---|
| osc_span_low | <= 100 | 64.64 | 54.57 | 95.68 | kHz | schematic | met |
| osc_span_high | >= 1000 | 2520 | 1850 | 3320 | kHz | schematic | met |
| osc_2m | >= 2000 | 2520 |  |  | kHz | schematic | met (stretch) |
| osc_start | <= 5 | 3.584 | 4.358 | 2.729 | us | schematic | met |
| thd_200k | <= -42 | -52.63 | -49.71 | -51.54 | dBc | schematic, biquad 2 extracted | met |
| thd_200k_tt | <= -50 | -52.63 |  |  | dBc | schematic, biquad 2 extracted | met (stretch) |
| thd_1m | <= -42 | -52.09 | -48.86 | -51.82 | dBc | schematic, biquad 2 extracted | met |
| amp_1m | >= 80 and <= 130 | 114.2 | 103.8 | 103.9 | mV | schematic, biquad 2 extracted | met |
| idd_1m | <= 380 | 280.9 |  |  | uA | schematic, biquad 2 extracted | met |
| cmfb_pm | >= 55 | 58.49 | 66.65 | 58.77 | deg | schematic, biquad 2 extracted | met |
| osc_cm_pm | >= 55 | 74.04 | 75.13 | 72.47 | deg | schematic | met |
| vi_pm | >= 55 | 81.68 | 76.87 | 83.87 | deg | schematic | met |
| main_tt | <= -42 | -52.57 |  |  | dBc | schematic, biquad 2 extracted | met |
| main | >= 50 | 117.3 | 100.5 | 70.83 | mV | schematic, biquad 2 extracted | met |
| main_logic | >= 3 | 6 | 5 | 8 | codes | schematic, biquad 2 extracted | met |
| search | <= 1 | nominal not run [20 seeds: 1 .. 3; 17 outside; 2 no value] | nominal not run [20 seeds: 1 .. 3; 18 outside; 1 no value] | nominal not run [20 seeds: 1 .. 3; 18 outside] | codes | schematic | missed, no value |
| model_amp | <= 1 | 0.153 |  |  | dB | schematic | met |
| logic_bench | <= 0 | 0 |  |  | checks | schematic | met |
| logic_reset | <= 0 | 0 |  |  | outputs | schematic | met |
| flow_drc | <= 0 | 0 |  |  | violations | schematic | met |
| flow_setup | >= 0 | 297.4 |  |  | ns | schematic | met |
| flow_hold | >= 0 | 0.1321 |  |  | ns | schematic | met |
| osc_hold_drift | >= -2 and <= 2 | -0.1376 | -0.261 | 0.1938 | % | schematic | met |
| osc_hold_drift_mc | >= -2 and <= 2 | -0.1376 [10 seeds: -0.844 .. 1.004] |  |  | % | schematic | met |
| ota_in_tail | >= 0 | 172.3 | 20.74 | 323.5 | mV | schematic | met |
| ota_in_pair | >= 0 | 607.4 | 401 | 875.9 | mV | schematic | met |
| ota_hd3 | <= -58 | -61.52 | -58.91 | -59.54 | dBc | schematic | met |
| ota_hd2 | <= -60 | -195.7 [10 seeds: -76.63 .. -45.43; 5 outside] |  |  | dBc | schematic | missed |
| filter_track | >= 0.8 and <= 1.25 | 0.987 | 0.867 | 0.998 |  | schematic, biquad 2 extracted | met |
| filter_track_mc | >= 0.8 and <= 1.25 | 0.987 [10 seeds: 0.9412 .. 1.056] |  |  |  | schematic, biquad 2 extracted | met |
| ref_code_200k | >= 6 and <= 57 | 13 | 20 | 38 |  | schematic, biquad 2 extracted | met |
| ref_code_200k_mc | >= 6 and <= 57 | 13 [10 seeds: 9 .. 28; 1 no value] |  |  |  | schematic, biquad 2 extracted | missed, no value |
| ref_code_1m | >= 6 and <= 57 | 27 | 33 | 49 |  | schematic, biquad 2 extracted | met |
| ref_code_1m_mc | >= 6 and <= 57 | 27 [10 seeds: 23 .. 41] |  |  |  | schematic, biquad 2 extracted | met |
| track_200k | >= 0.8 and <= 1.25 | 1.163 | 1.074 | 0.9041 |  | schematic, biquad 2 extracted | met |
| track_1m | >= 0.8 and <= 1.25 | 1.001 | 0.9471 | 0.8209 |  | schematic, biquad 2 extracted | met |
| pkdet_hit | <= 0 | 0 | 0 | 0 |  | schematic | met |
| pkdet_droop | <= 0.3 | 0.004976 | 0.004768 | 0.03055 | V/s | schematic | met |
| pkdet_offset | <= 0.5 | 0.07975 | 0.07881 | 0.1161 |  | schematic | met |
| pkdet_offset_mc | <= 0.5 | 0.07975 [20 seeds: 1.173e-10 .. 0.4336; 1 no value] |  |  |  | schematic | missed, no value |
| osc_irregular | <= 0 | 0 | 0 | **5** |  | schematic | missed |
| vi_a1_rail | >= 0 | 369.7 | 211.9 | 402.6 | mV | schematic | met |
| vi_a2_rail | >= 0 | 509.6 | 494.9 | 427.6 | mV | schematic | met |
| bias_start | <= 1 | 0.15 | 0.35 | 0.05 | us | schematic | met |

Missed figures are in bold. Each bench's wall and CPU time: docs/bench-times.md.
<!-- results: end -->

What stands open is in `signoff/pending`, each with its best figure: osc_irregular at ff_hot
(runt tone periods that follow the simulator's time step, docs/notes/osc-latch-timestep.md),
ota_hd2 and filter_hd2 (the OTAs' HD2 under mismatch, D9 and D11: the translinear loops and the
sinks' offsets, docs/notes/filter-hd2-where.md), gain_flat (the filter's peak gain over the code at
ss_cold and ff_hot, D12, docs/notes/filter-gain-slope.md), pkdet_offset_mc (the detector over 20
seeds, D4), the reference code over seeds (D10, D15), the search on the model (row search, D12) and
the calibration loop's review items D13, D14, D16 and D17. The design review's findings and what
shows each: `docs/review.md`; the crossings: `docs/crossings.md`; the chain over mismatch seeds:
`docs/mc.md`; each bench's wall and CPU time: `docs/bench-times.md`.

## Layout

![Biquad 2 drawn in Magic: four OTAs and two CMFB cells in a row, the MIM array of C1, C2 and the
CAPSEL banks below](docs/plots/biquad_layout.png)

Biquad 2 of the filter is drawn by `layout/biquad.tcl` (`make layout`: Magic in batch, the kit's
device generators, explicit wires) as the cell `biquad2`: the input and translinear pairs split
A B B A, C1, C2 and both banks of both sides from one 12.6 um MIM unit in a common-centroid array
(C1/C2 = 2 exactly), dummies around the array, every port labelled on metal. Its own sign-off,
`signoff run signoff/biquad.toml` (kind analog), checks DRC (the kit's KLayout deck and Magic),
LVS (Magic and netgen) against the hand-written `spice/biquad2.spice`, extracts capacitance only
and runs `benches/biquad_cmfb.sp` on the extracted cell (row biquad_cmfb_pm). In
`signoff/bident_sine.toml` biquad2 is a leaf with its layout key: every bench that holds the filter
simulates biquad 2 extracted, biquads 1 and 3 from their schematics. The PNG is made by
`layout/plot.py` from the GDS that `make layout` writes. Design notes: `docs/notes/layout-*.md`.

<!-- results biquad: begin (written by tools/summary.py from the last signoff run; do not edit) -->
From `signoff run signoff/biquad.toml` at commit e56524f, 2026-12-23 19:27 UTC: the drawn cell's extracted layout (Magic, capacitance only) and kit models. Nothing here is from the model. A row with samples gives the nominal figure and, in brackets, the range over its fixed mismatch seeds. Only SIGNOFF PASS signs off; what is not met stands in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | unit | netlist | status |
|---|---|---|---|---|---|---|---|
| biquad_cmfb_pm | >= 55 | 56.03 | 64.89 | 56.03 | deg | extracted layout | met |

Missed figures are in bold. Each bench's wall and CPU time: docs/bench-times.md.
<!-- results biquad: end -->

## Use

    make sim     # the whole generator at typical: build/sim/whole.png (sine and spectrum)
    make test    # what CI runs (.ci/run): measurement tests, logic benches, signoff run

`make netlist` netlists the xschem leaves into build/xschem/; `make bench B=osc_span C=tt` runs
one bench at one corner while designing. Outside CI: `make crossings` (the short benches and
chain_1m at the crossings of crossings/crossings.toml, into docs/crossings.md), `make mc` (chain_1m
and chain_200k over 20 fixed mismatch seeds at tt, ss_cold and ff_hot, into docs/mc.md), `make cpu` (each bench's CPU time at typical, into docs/bench-times.md).
`make logic-tb` runs the logic's bench around the real-number model (model/), `make flow` the
logic through the stock OpenROAD flow (flow/, `$FLOW_HOME`), `make datasheet` writes
docs/datasheet.md from the last signoff run; both benches are also in the signoff run. The
search row's bench, model_search (benches/model_search.py), writes the model's parameter files
from block runs of each corner and seed and runs cal_ctrl on the model in Icarus; model_agree
sets the model's amplitude against the transistor chain's. `make search-plot RUN=<its run
folder>` draws the search's trace (docs/plots/search_trace_1m.png). The datasheet's records at
100 kHz, 500 kHz and mid-code (benches chain_100k, chain_500k, chain_*_c32) are run by
`signoff sim` outside CI (docs/datasheet-runs.md).

The project needs these tools on PATH: `signoff` (the sign-off: `signoff run
signoff/bident_sine.toml` judges every row of the specification; its last line SIGNOFF PASS alone
means signed off, and SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`), ngspice 45 (with XSPICE d_cosim and Icarus's ivlng), xschem, Icarus
Verilog, Yosys, OpenROAD with the stock OpenROAD-flow-scripts flow in `$FLOW_HOME`, and the
SKY130A kit under `$PDK_ROOT`. Python 3 with numpy runs the
measurements and matplotlib draws the plots; `make deps` (run by `make sim` and by CI) installs
them where they are missing.

## Layout of the project

`xschem/` leaf cells · `spice/` levels above, and biquad2's schematic · `layout/` the Magic script of
biquad 2 and its plot · `rtl/` cal_ctrl · `model/` the real-number model · `flow/` the logic's
OpenROAD flow · `benches/` decks and command benches (`benches/lib/` the
measurements) · `signoff/` configurations (bident_sine, biquad), locked limits copies, pending list ·
`crossings/` the crossings' configuration (outside CI) · `tools/` the record and table writers
(summary, crossings, mc, cpu, plots) · `tests/` measurement tests, `tests/cases/`, `tests/fixtures/`,
`tests/faults/`, `tests/logic/` the logic's bench · `docs/` datasheet, design review table, crossings and mismatch records, design notes, plots ·
`Makefile` · `.ci/run`.
