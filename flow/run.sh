#!/bin/bash
# cal_ctrl through the stock OpenROAD-flow-scripts flow ($FLOW_HOME), platform sky130hd, with
# flow/config.mk and flow/constraint.sdc, into a run folder (default build/flow). Then the power
# at typical, 1.8 V, from the routed design (flow/power.tcl).
#   flow/run.sh [RUN_FOLDER]      NUM_CORES (default 2) sets the flow's threads
set -euo pipefail
FLOW_DIR=$(cd "$(dirname "$0")" && pwd)
ROOT=$(dirname "$FLOW_DIR")
RUN=${1:-$ROOT/build/flow}
mkdir -p "$RUN"
RUN=$(cd "$RUN" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set (the OpenROAD-flow-scripts flow folder)}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT FLOW_DIR
# A run folder holds one run: start clean
rm -rf "$RUN/logs" "$RUN/objects" "$RUN/reports" "$RUN/results"

# WORK_HOME puts logs, objects, reports and results under the run folder; nothing is written in FLOW_HOME
/usr/bin/time -v -o "$RUN/time.txt" \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$FLOW_DIR/config.mk" WORK_HOME="$RUN" \
        NUM_CORES="${NUM_CORES:-2}" finish >"$RUN/flow.log" 2>&1 || {
    tail -n 40 "$RUN/flow.log"; echo "flow: FAILED (log: $RUN/flow.log)"; exit 1; }

SUB=sky130hd/cal_ctrl/base
RUN_DIR="$RUN" RESULTS_DIR="$RUN/results/$SUB" REPORTS_DIR="$RUN/reports/$SUB" \
    openroad -no_init -no_splash -exit -threads "${NUM_CORES:-2}" "$FLOW_DIR/power.tcl" \
    >"$RUN/power.log" 2>&1 || { tail -n 20 "$RUN/power.log"; echo "power: FAILED"; exit 1; }
awk -F': ' '/User time|System time|Elapsed/ {print "flow: " $1 ": " $2}' "$RUN/time.txt"
echo "flow: done ($RUN)"
