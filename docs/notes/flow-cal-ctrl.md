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

## Figures (run build/flow_run3: `SIGNOFF_DIR=build/flow_run3 python3 flow/flow_bench.py`, tree at 7d22271 with the flow files above)
Bench output: violations = 0, setup_slack_ns = 297.4872, hold_slack_ns = 0.1717, logic_idd_ua = 6.869.
Routed, RCX parasitics, derates included (6_corners.rpt; ORFS's 6_finish.rpt agrees: worst slack max 297.49,
hold 0.17 at fast):

| corner | setup slack, ns (group) | hold slack, ns (group) |
|---|---|---|
| slow | 297.4872 (TONE); CLK 796.9770; recovery 998.0196 | 0.4561 (removal); CLK 0.7027; TONE 0.8748 |
| fast | 299.3174 (TONE); CLK 799.1373; recovery 999.3036 | 0.1717 (removal); CLK 0.2209; TONE 0.2695 |

- The TONE setup slack is its 300 ns period less a 2.5 ns divider path; CLK's is 800 ns (the output budget)
  less 3 ns. The least hold slack is the removal check of rst_s at the CLK registers' asynchronous resets.
- Route: 0 violations after the last iteration (5_2_route.log; 5_route_drc.rpt empty); drt_antennas.log empty.
- Synthesis: 536 cells, 5214 um2 (80 flip-flops). Placed and routed: 580 standard cells (80 sequential,
  398 combinational, 30 inverters, 53 repair buffers, 19 clock buffers and inverters) and 220 taps; design
  area 6213 um2 at 37 % utilisation of the core.
- Both tie cells (conb_1, the constant D of req and rst_m) stand between fill cells.
- Supply current at typical, 1.8 V: 6.869 uA (12.36 uW: sequential 3.71, combinational 4.45, clock 4.21),
  vectorless: CLK and TONE 1 MHz, START one edge a millisecond, data inputs 0.1 transitions per CLK period.
- Run time, NUM_CORES = 2 (the machine shared with other jobs): 2 min 43 s wall, 218 s CPU (209.9 user,
  8.1 system) for the flow; power.tcl a few seconds more. Before the tie-cell padding (build/flow_run2):
  setup 297.4875, hold 0.1654 ns, 6.864 uA, 2 min 53 s wall, 231 s CPU.

## Not run
- The flow's `make lvs` (fails as installed), KLayout DRC of the GDS and sign-off's own layout checks: the
  figures above are the flow's own (detailed router's DRC, OpenSTA on RCX parasitics).
