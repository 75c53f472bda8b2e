# cal_ctrl on sky130hd: the stock OpenROAD-flow-scripts flow, read by flow/run.sh.
# FLOW_DIR (this folder, absolute) is set by run.sh; every output goes under WORK_HOME (the run folder).
export DESIGN_NAME     = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/cal_ctrl.sv
# SystemVerilog source: read_slang, built into this Yosys
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is unset in the flow's later steps: the post-CTS hook sources the SDC under this name
export CAL_CTRL_SDC       = $(FLOW_DIR)/constraint.sdc

# A few hundred cells: a loose core keeps routing short and clean
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# Repair at both corners, not only the typical Liberty. Corners nearest the specification's
# ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 105 C) that the kit provides:
#   slow: ss, 1.60 V, -40 C (0.02 V under ss_cold: pessimistic)
#   fast: ff, 1.95 V, 100 C
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
# Hold repaired to 0.1 ns above zero, so that the routed (RCX) timing keeps a margin over placement's estimate
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Timing is repaired after CTS by flow/post_cts.tcl, which reads the SDC again with the tree built
# (propagated clocks), as sign-off's closing notes give for every kit
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
# Slack at each corner, into the final reports (reports/.../6_corners.rpt)
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/final_corners.tcl
# Tie cells kept a site apart from their neighbours (npc.2), in each step that legalises
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/pad_conb.tcl
export PRE_CTS_TCL          = $(FLOW_DIR)/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pad_conb.tcl
