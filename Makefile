# bident-sine: the flow. Read this first.
#   make netlist   leaf schematics (xschem/) -> build/xschem/CELL.spice
#   make sim       the whole generator at typical, with a PNG of the sine and its spectrum
#   make test      what CI runs: measurement tests, then signoff run on every configuration
#   make load-sweep  the filter's gain against the pin load (design review R2)
#   make layout    the drawn biquad 2 (Magic, batch) -> build/layout/biquad2.mag (+ .gds), and its PNG
#   make pex       biquad 2 for the chip's benches: signoff extract, fingers merged -> build/layout/biquad2_pex.spice
#   make crossings the short benches and chain_1m at the crossings, once (docs/crossings.md)
#   make cpu       each bench's CPU time at typical against its budget, into docs/bench-times.md
#   make mc        chain_1m and chain_200k over 20 fixed mismatch seeds at tt, ss_cold and ff_hot (docs/mc.md)
#   make results   signoff run, then the README's results table (make summary: the table alone)
#   make flow      the logic (rtl/cal_ctrl.sv) through the stock OpenROAD flow, sky130hd (flow/)
#   make logic-tb  the logic's self-checking Icarus bench around the real-number model (model/)
#   make datasheet docs/datasheet.md and its spectrum plot from the last signoff run (make results)
#   make bench B=osc_span [C=tt]   one bench at one corner while designing
#   make clean
SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON   ?= python3
# leaves: bias vi_conv cmp scc capbank osc_cm ota ota_in dac6 pkdet (one xschem/CELL.sch each)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard xschem/*.sch))
XSCHEM   := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
B ?= osc_span
C ?= tt

.PHONY: search-plot netlist sim test bench clean rtl-build rtl-test typical slow fast corner results summary load-sweep layout pex \
        crossings mc deps cpu logic-tb datasheet

netlist: $(NETLISTS)

# One xschem run a leaf. HOME may be empty in CI: xschem wants a ~/.xschem.
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	@$(XSCHEM) -o build/xschem xschem/$*.sch >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/xschem/$*.log; exit 1; }

bench: netlist layout pex rtl-build
	signoff sim signoff/bident_sine.toml $(B) --corner $(C)

# The Python packages that the measurements and the plot import (numpy, matplotlib), where missing
deps:
	bash tools/deps.sh plot

# The whole generator at typical (the main job): sine at the reset code, START, the first steps.
WHOLE_RUN := build/signoff/bident_sine.sim.whole/spec/whole/tt
sim: deps netlist layout pex rtl-build
	signoff sim signoff/bident_sine.toml whole --corner tt
	@mkdir -p build/sim
	$(PYTHON) tools/plot_sine.py $(WHOLE_RUN)/whole.txt build/sim/whole.png "whole generator, tt, reset code 27 (schematic, biquad 2 extracted)"
	@echo "plot: build/sim/whole.png"

# Every bench at one corner, as designers run them: make typical | slow | fast
BENCHES := osc_span osc_start osc_cm vi_loop cmfb chain_200k chain_1m whole
typical: ; $(MAKE) corner CORNER=tt
slow:    ; $(MAKE) corner CORNER=ss_cold
fast:    ; $(MAKE) corner CORNER=ff_hot
corner: netlist layout pex rtl-build
	@for b in $(BENCHES); do signoff sim signoff/bident_sine.toml $$b --corner $(CORNER) || exit 1; done

# R2's record: the filter's gain at code 27 against the pin load 0 .. 1 pF a side, at typical
load-sweep: netlist layout pex
	signoff sim signoff/bident_sine.toml load_sweep --corner tt --out build/load_sweep

# The crossings of process, supply, temperature and passives that the three corners do not hold
# (crossings/crossings.toml, outside signoff/ so CI does not run it): each block's short benches and
# chain_1m, two runs at a time; the figures go into docs/crossings.md. About 1.5 h of CPU.
JOBS ?= 2
crossings: netlist layout pex rtl-build
	$(PYTHON) tools/crossings.py --jobs $(JOBS)

# Each bench's CPU time at tt against the architecture's budgets, into the README (D6)
cpu: netlist layout pex rtl-build
	$(PYTHON) tools/cpu.py --jobs 3

# Mismatch of the chain at every corner: chain_1m and chain_200k over 20 fixed seeds at tt, ss_cold
# and ff_hot (THD, HD2, HD3, amplitude, reference code), recorded in docs/mc.md with the run.
# Failures are recorded too. MC_FLAGS=--schematic takes biquad 2 from spice/biquad2.spice.
mc: netlist layout pex rtl-build
	$(PYTHON) tools/mc.py --samples 20 --corners tt,ss_cold,ff_hot --jobs $(JOBS) $(MC_FLAGS)

# Every row at every corner (signoff run, 30 .. 35 min on 8 cores), then the README's results table.
RUN_DIR := build/signoff/bident_sine
results: netlist layout pex rtl-build
	@mkdir -p build/signoff
	@echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!README.md' || echo ' with uncommitted changes')" > $(RUN_DIR).commit
	@cp $(RUN_DIR).commit build/signoff/biquad.commit
	-signoff run signoff/bident_sine.toml
	-signoff run signoff/biquad.toml
	$(MAKE) summary
summary:
	$(PYTHON) tools/summary.py signoff/bident_sine.toml $(RUN_DIR) README.md
	$(PYTHON) tools/summary.py signoff/biquad.toml build/signoff/biquad README.md

# The drawn biquad 2: layout/biquad.tcl in Magic (batch, the kit's device generators) writes
# build/layout/biquad2.mag, the cells under it and biquad2.gds; layout/plot.py draws the PNG of
# docs/plots/biquad_layout.png from that GDS. signoff/biquad.toml checks and simulates it.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && BIQUAD_GDS=1 magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/biquad.tcl </dev/null >magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep -q "^magic drc count: 0$$" build/layout/magic.log || { grep -i "error\|drc count" build/layout/magic.log; echo "layout: Magic's DRC is not clean"; exit 1; }
	@test -s build/layout/biquad2.mag && test -s build/layout/biquad2.gds || { echo "layout: no biquad2.mag/.gds"; exit 1; }
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/biquad2.gds build/layout/biquad_layout.png
	@echo "layout: build/layout/biquad2.mag, biquad_layout.png (docs/plots/biquad_layout.png is a copy of it)"

# biquad 2 for the chip's benches (signoff/bident_sine.toml, its key extracted): signoff's own
# extraction (signoff extract, the netlist that signoff/biquad.toml simulates) with its parallel
# fingers merged into one instance each (docs/notes/bench-op-cost.md). Apart from layout, so that a
# layout which no longer matches its schematic (biquad.toml's planted fault) still builds.
pex: layout
	signoff extract signoff/biquad.toml biquad2 >build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	$(PYTHON) tools/merge_parallel.py build/extracted/biquad2.spice build/layout/biquad2_pex.spice

clean:
	rm -rf build

# The logic's make fragment (Icarus benches, synthesis check, the d_cosim build for ngspice).
-include rtl/Makefile.inc
# The logic's stock OpenROAD flow (make flow).
-include flow/Makefile.inc

# The logic's bench around the model: every case with its result, failures and x_outputs.
logic-tb:
	env -u SIGNOFF_DIR $(PYTHON) tests/logic/run_logic_tb.py

# The datasheet from the last signoff run (make results): docs/datasheet.md and
# docs/plots/spectrum_1m.png, by tools/datasheet.py (the run's commit from its .commit stamp).
datasheet: deps
	$(PYTHON) tools/datasheet.py --plot

# The search's trace on the model for the datasheet (docs/plots/search_trace_1m.png), from a
# model_search run folder at tt (RUN = its folder, holding model_1m.txt and command.log), e.g.
#   signoff sim signoff/bident_sine.toml model_search --corner tt --samples 0 --out build/ms
#   make search-plot RUN=build/ms/spec/model_search/tt
search-plot: deps
	@test -n "$(RUN)" && test -s "$(RUN)/model_1m.txt" || { echo "search-plot: RUN=<model_search run folder> with model_1m.txt"; exit 1; }
	mkdir -p build/search
	iverilog -g2012 -I model -o build/search/tb.vvp benches/model_search_tb.sv model/osc_model.sv \
	  model/filter_model.sv model/pkdet_model.sv rtl/cal_ctrl.sv
	vvp -n build/search/tb.vvp +model_params=$(RUN)/model_1m.txt +mode=search +itun=1.850000 \
	  +trace=build/search/trace_1m.txt > build/search/search_1m.log
	$(PYTHON) tools/plot_search.py build/search/trace_1m.txt \
	  --ref $$(sed -n 's/^ref_code_1m = //p' $(RUN)/command.log) \
	  --found $$(sed -n 's/^code = //p' build/search/search_1m.log) \
	  --source "parameters from model_search at tt ($(RUN)/model_1m.txt), drawn at $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- model rtl benches || echo ' with uncommitted changes')" \
	  --out docs/plots/search_trace_1m.png

# What CI runs (.ci/run calls it): leaves netlisted, the logic built, then tests/run.py, which
# runs the measurement tests, the logic's benches and `signoff run` on each configuration,
# prints signoff/pending and closes with "N passed, N failed".
test: netlist layout pex rtl-build
	$(PYTHON) tests/run.py
