# pam4_th build and checks
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := th_bias th_inbuf th_clkdrv th_core th_dac th_comp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/cosim/th_cal_cosim.vvp
CONFIG := signoff/pam4_th.toml

.PHONY: all build netlist cosim layout merged model channel test test-measure test-logic signoff pending runs crossings mismatch plots clean
all: build channel

build: netlist cosim layout merged model

netlist: $(NETLISTS)

# CELL NETLISTS
# xschem keeps its settings under HOME, which may be empty in CI.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@

build/xschem/th_bias.spice: xschem/th_bias_core.sch

# LAYOUTS
# One Magic Tcl script a drawn cell, layout/CELL.tcl, writes build/layout/CELL.gds; GDS and .mag
# stay in build/, only the scripts are kept.
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/th_*.tcl))
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common/draw.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $<

# MERGED EXTRACTIONS
# pam4_th's benches simulate each drawn cell from Magic's extraction (signoff extract, with the
# cell's own configuration) with the fingers of each transistor merged into one device; each
# cell's own configuration keeps Magic's netlist as it is.
MERGED := $(patsubst layout/%.tcl,build/merged/%.spice,$(wildcard layout/th_*.tcl))
merged: $(MERGED)

build/merged/%.spice: build/layout/%.gds build/xschem/%.spice layout/merge_fingers.py
	@mkdir -p build/merged
	signoff extract signoff/$*.toml $*
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

# KIT CELLS IN THE LOGIC
# th_cal instantiates the kit's clock gate: Icarus takes it from the kit's functional Verilog
# (zero delay), read as a library so that only the cells used are elaborated.
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_CELLS := -DFUNCTIONAL -DUNIT_DELAY= -l $(KIT_VERILOG)/primitives.v -l $(KIT_VERILOG)/sky130_fd_sc_hd.v

# LOGIC FOR D_COSIM
cosim: $(COSIM)

$(COSIM): rtl/th_cal.sv spice/th_cal_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 $(KIT_CELLS) -o $@ $^

# REAL-NUMBER MODEL
model: build/model/pam4_th_model.vvp

build/model/pam4_th_model.vvp: rtl/th_cal.sv model/pam4_th_model.sv model/pam4_th_model_run.sv
	@mkdir -p build/model
	iverilog -g2012 $(KIT_CELLS) -o $@ $^

# CHANNEL AT THE TYPICAL CORNER
channel: build
	signoff sim $(CONFIG) channel --corner tt

# TESTS
test: build test-measure test-logic pending signoff

test-measure: model
	tclsh tests/test_pam4_levels.tcl
	tclsh tests/test_model.tcl
	python3 tests/test_offset_mc.py
	python3 tests/test_model_bench.py
	python3 tests/test_datasheet_table.py
	python3 tests/test_merge_fingers.py

test-logic:
	sh tb/run.sh

# Each drawn cell's own configuration, then the whole IP; every one runs, and any failure fails.
CELL_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/th_*.toml))
signoff: build
	status=0; for c in $(CELL_CONFIGS) $(CONFIG); do signoff run $$c || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# RUNS OUTSIDE THE ROWS
# Longer or special runs; their results are recorded in doc/review.md.
RUNS := runs/runs.toml
runs: build
	@mkdir -p build/runs
	signoff sim $(RUNS) headroom --corner ss_cold --schematic | tee build/runs/headroom.log
	signoff sim $(RUNS) headroom --corner ff_hot_low --schematic | tee -a build/runs/headroom.log
	signoff sim $(RUNS) supply_step --corner tt | tee build/runs/supply_step.log
	signoff sim $(RUNS) powerup --corner tt | tee build/runs/powerup.log
	signoff sim $(RUNS) supply_dip --corner tt | tee build/runs/supply_dip.log
	signoff sim $(CONFIG) inbuf_dc --corner ss_cold | tee build/runs/inbuf_dc.log
	for corner in tt ss_cold ff_hot; do signoff sim $(RUNS) clkdrv --corner $$corner; done | tee build/runs/clkdrv.log

# CROSSINGS
# Each block's shortest bench where the specification's ranges cross: ss at 1.98 V and -40 C,
# ff at 1.62 V and 125 C, passives high and low with typical transistors.
CROSSINGS := ss_cold_high,ff_hot_low,tt_rc_high,tt_rc_low
crossings: build
	@mkdir -p build/runs
	signoff sim $(RUNS) startup stability inbuf_dc dac_dc comp clkdrv ac droop --corner $(CROSSINGS) --schematic --out build/runs/crossings | tee build/runs/crossings.log

# MISMATCH
# 30 fixed-seed samples of the mismatch rows at each corner, longer than CI allows.
JOBS ?= $(shell nproc)
mismatch: build
	@mkdir -p build/runs
	signoff sim $(CONFIG) offset_mc startup comp wake_cm -j $(JOBS) --samples 30 --corner tt,ss_cold,ss_hot,ff_hot --out build/runs/mismatch | tee build/runs/mismatch.log

# DATASHEET PLOTS
# From the last sign-off run (build/signoff/pam4_th); gnuplot comes from Debian (gnuplot-nox), the
# layout picture from KLayout's Python module ($(PYTHON_EXE)).
PYTHON_EXE ?= python3
OFFSET_RUNS := build/signoff/pam4_th/spec/offset_mc
plots: layout
	@command -v gnuplot >/dev/null || { echo "plots need gnuplot (apt-get install gnuplot-nox)"; exit 1; }
	for n in $$(seq 1 30); do \
	  log=$(OFFSET_RUNS)/tt_sample_$$n/command.log; \
	  awk -v n=$$n '$$2 == "=" {v[$$1] = $$3} END {if (!("transistor_residual_mv" in v) || !("residual_mv" in v) || !("precal_mv" in v)) exit 1; \
	    print n, v["transistor_residual_mv"], v["residual_mv"], v["precal_mv"]}' $$log || { echo "no figures in $$log"; exit 1; }; \
	done > build/signoff/pam4_th/offset_mc.dat
	gnuplot doc/plots/held_levels.gp
	gnuplot doc/plots/transfer.gp
	gnuplot doc/plots/residual.gp
	for c in $(patsubst layout/%.tcl,%,$(wildcard layout/th_*.tcl)); do \
	  $(PYTHON_EXE) layout/plot_layout.py build/layout/$$c.gds doc/plots/$${c}_layout.png || exit 1; \
	done

clean:
	rm -rf build
