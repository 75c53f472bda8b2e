# cal_ctrl through the stock OpenROAD flow (sky130hd)

`make flow` (flow/Makefile.inc) runs `python3 flow/flow_bench.py`: flow/run.sh runs OpenROAD-flow-scripts
($FLOW_HOME, OpenROAD 26Q2, Yosys 0.69 with read_slang) with flow/config.mk and flow/constraint.sdc into
build/flow, then flow/power.tcl; the bench reads the flow's reports.

## Set-up
- Corners: slow = ss, 1.60 V, -40 C (sky130_fd_sc_hd__ss_n40C_1v60); fast = ff, 1.95 V, 100 C
  (ff_100C_1v95): the kit's Liberty nearest the specification's ss_cold (1.62 V, -40 C) and ff_hot
  (1.98 V, 105 C). Both repaired by the flow (CORNERS = slow fast), HOLD_SLACK_MARGIN = 0.1 ns.
- Repair after the tree: SKIP_CTS_REPAIR_TIMING = 1 and flow/post_cts.tcl (::clock_tree_built 1, the SDC
  read again under CAL_CTRL_SDC, repair_timing_helper, detailed_placement).
- Clocks: CLK 1000 ns; TONE 300 ns (up to 3.3 MHz); START 1000 ns (clocks the catch flop req); the three
  asynchronous to each other (set_clock_groups). rst_n false path (released through rst_m/rst_s).
  hit, capsel and the outputs at 200 ns against CLK. set_timing_derate 0.95 early, 1.05 late.
- Tie cells: conb_1 padded one site each side before each legalisation (flow/pad_conb.tcl as
  PRE_DETAIL_PLACE_TCL, PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL), against the deck's npc.2 rule.

## Traps met
- This OpenSTA analyses corners as scenes: report_worst_slack has no -corner, so the flow's own
  6_finish.rpt gives only the worst over both corners. Fix: flow/final_corners.tcl (POST_FINAL_REPORT_TCL)
  writes report_checks -corner C for setup and hold at each corner into 6_corners.rpt.
- With several corners loaded, report_power needs -corner, and neither corner is at 1.8 V. Fix: the
  supply current comes from a separate OpenROAD run (flow/power.tcl) on 6_final.odb, 6_final.sdc and
  6_final.spef with the typical Liberty (tt, 25 C, 1.80 V).

## Figures (run build/h_logic/flow: `signoff sim signoff/bident_sine.toml flow --out build/h_logic/flow`, uncommitted tree at 2026-12-23 16:00: rtl/cal_ctrl.sv with pass 2's second re-take and DONE through done_q)
Bench output: violations = 0, setup_slack_ns = 297.4452, hold_slack_ns = 0.1321, logic_idd_ua = 7.417.
Routed, RCX parasitics, derates included (6_corners.rpt):

| corner | setup slack, ns (group) | hold slack, ns (group) |
|---|---|---|
| slow | 297.4452 (TONE); CLK 797.4061; recovery 998.0089 | 0.1497 (removal); CLK 0.6959; TONE 0.8608 |
| fast | 299.3004 (TONE); CLK 799.2567; recovery 999.4236 | 0.1321 (removal); CLK 0.2198; TONE 0.2626 |

- The TONE setup slack is its 300 ns period less a 2.5 ns divider path; CLK's is 800 ns (the output budget)
  less 3 ns. The least hold slack is the removal check of rst_s at the CLK registers' asynchronous resets
  (ccnt[1] in this run).
- Route: 0 violations (5_route_drc.rpt empty); drt_antennas.log empty.
- Synthesis: 600 cells, 5565 um2 (2064 um2 of it sequential). Placed and routed: 82 sequential cells,
  451 combinational, 37 inverters, 51 repair buffers, 19 clock buffers and inverters, 229 taps; design
  area 6529 um2 at 36 % utilisation of the core.
- Supply current at typical, 1.8 V: 7.417 uA (13.35 uW: sequential 3.80, combinational 5.59, clock 3.96),
  vectorless as before (CLK and TONE 1 MHz, START one edge a millisecond, data inputs 0.1 transitions per
  CLK period). Over the architecture's 5 uA line for cal_ctrl, as the former 6.869 uA was.
- Run time, NUM_CORES = 2: 2 min 59 s wall, 245 s CPU (236.3 user, 9.2 system) for the flow.

Former figures (run build/flow_run3, tree at 7d22271, one re-take in pass 2, DONE = done_r & ~req):
violations 0; setup 297.4872 ns (slow, TONE), hold 0.1717 ns (fast, removal); 580 standard cells
(80 sequential), 6213 um2 at 37 %; 6.869 uA; 2 min 43 s wall. Before the tie-cell padding
(build/flow_run2): setup 297.4875, hold 0.1654 ns, 6.864 uA.

## Not run
- The flow's `make lvs` (fails as installed), KLayout DRC of the GDS and sign-off's own layout checks: the
  figures above are the flow's own (detailed router's DRC, OpenSTA on RCX parasitics).
