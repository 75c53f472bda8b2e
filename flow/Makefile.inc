# The logic's stock OpenROAD flow, included by the top Makefile.
#   flow   cal_ctrl through OpenROAD-flow-scripts ($FLOW_HOME), sky130hd, into build/flow (flow/run.sh),
#          then the bench's figures: route violations, worst setup and hold slack (slow and fast
#          corners, 5 % derate), supply current at typical (flow/flow_bench.py)
# NUM_CORES sets the flow's threads (run.sh's default: 2).
PYTHON ?= python3
.PHONY: flow

flow:
	env -u SIGNOFF_DIR $(PYTHON) flow/flow_bench.py
