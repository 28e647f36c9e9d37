# GAMUX build and checks

CELLS := gamux_ctrl gamux_mux4 gamux_ccii gamux_rarray gamux_bias gamux_lshift
DRAWN := gamux_ccii gamux_rarray
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PDK ?= sky130A
export PDK
TOOLS := xschem ngspice tclsh magic openvaf signoff iverilog vvp yosys
BUILD := build
XSCHEM_HOME := $(CURDIR)/$(BUILD)/home

.PHONY: all netlist layout rtl flow model tools test channel check table crossings model-scan model-thd offset-budget datasheet plots plots-gain plots-thd plots-scan plots-layout plots-test clean

# Build everything that a bench needs: netlists, drawn cells, the sequencer and the model
all: netlist layout rtl model

# Check the kit and the tools
tools:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set (the SKY130 kit lives there)"; exit 1; }
	@test -d "$(PDK_ROOT)/$(PDK)/libs.tech/combined" || { echo "error: no $(PDK) kit under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH"; exit 1; }; done
	@echo "package require csv; package require tcltest" | tclsh >/dev/null 2>&1 || { echo "error: tclsh lacks tcllib (csv) or tcltest"; exit 1; }

# Netlist the leaf cells from xschem
netlist: $(CELLS:%=$(BUILD)/xschem/%.spice)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc | tools
	@mkdir -p $(BUILD)/xschem $(XSCHEM_HOME)/.xschem
	@echo "netlist $*"
	@rm -f $@
	@HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(BUILD)/xschem -N $*.spice xschem/$*.sch > $(BUILD)/xschem/$*.log 2>&1 || { cat $(BUILD)/xschem/$*.log; exit 1; }
	@grep -qi '^\.subckt $* ' $@ || { echo "error: xschem wrote no subcircuit $* (see $(BUILD)/xschem/$*.log)"; rm -f $@; exit 1; }

# Draw the core cells with Magic; each script writes its .mag and GDS into build/layout
layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl | tools
	@mkdir -p $(BUILD)/layout
	@echo "draw $*"
	@rm -f $@
	@cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
	  $(CURDIR)/layout/$*.tcl > $*.log 2>&1 < /dev/null || { cat $*.log; exit 1; }
	@test -s $@ || { echo "error: Magic wrote no $@ (see $(BUILD)/layout/$*.log)"; exit 1; }

# Compile the scan sequencer for Icarus and d_cosim, and check that Yosys reads and maps it
# Keep the path lower case: ngspice lowers the case of d_cosim's sim_args.
rtl: $(BUILD)/rtl/gamux_scan.vvp

$(BUILD)/rtl/gamux_scan.vvp: rtl/gamux_scan.sv | tools
	@mkdir -p $(BUILD)/rtl
	@echo "compile gamux_scan"
	@iverilog -g2012 -o $@ rtl/gamux_scan.sv
	@TMPDIR=/tmp yosys -q -l $(BUILD)/rtl/yosys.log -p 'read_slang rtl/gamux_scan.sv; synth -top gamux_scan' > /dev/null \
	  || { cat $(BUILD)/rtl/yosys.log; rm -f $@; exit 1; }

# Harden the scan sequencer with the stock OpenROAD flow
flow: | tools
	flow/run.sh $(BUILD)/flow

# Compile the Verilog-A channel model
model: $(BUILD)/model/gamux_channel.osdi

$(BUILD)/model/gamux_channel.osdi: model/gamux_channel.va | tools
	@mkdir -p $(BUILD)/model
	@echo "compile gamux_channel.va"
	@rm -f $@
	@openvaf model/gamux_channel.va -o $@ > $(BUILD)/model/openvaf.log 2>&1 || { cat $(BUILD)/model/openvaf.log; exit 1; }
	@test -s $@ || { echo "error: OpenVAF wrote no $@ (see $(BUILD)/model/openvaf.log)"; exit 1; }

# Test the bench measurements
test: | tools
	@mkdir -p $(BUILD)/tests
	tclsh tests/measure.test.tcl -tmpdir $(CURDIR)/$(BUILD)/tests
	tclsh tests/logic.test.tcl -tmpdir $(CURDIR)/$(BUILD)/tests
	tclsh tests/model.test.tcl -tmpdir $(CURDIR)/$(BUILD)/tests
	tclsh tests/offset_budget.test.tcl -tmpdir $(CURDIR)/$(BUILD)/tests
	tclsh tests/datasheet.test.tcl -tmpdir $(CURDIR)/$(BUILD)/tests

# Run the whole channel at the typical corner
# The table is printed even when a row misses, and the target then fails.
channel: netlist layout rtl
	@status=0; \
	for bench in scan ac; do \
	  echo "signoff sim signoff/gamux.toml $$bench --corner tt"; \
	  signoff sim signoff/gamux.toml $$bench --corner tt || status=1; \
	done; \
	echo; cat $(BUILD)/signoff/gamux.sim.scan/spec/table.md $(BUILD)/signoff/gamux.sim.ac/spec/table.md; \
	if [ $$status != 0 ]; then echo "a row missed at tt; signoff/pending lists the open rows"; fi; \
	exit $$status

# Sign off every configuration, then list what is open
check: all test
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo; echo "Open items (signoff/pending):"; cat signoff/pending
	@$(MAKE) --no-print-directory table

# Run each block's shortest bench once at the crossing corners; this sweep is not part of CI
crossings: netlist layout
	@status=0; \
	signoff sim benches/crossings.toml ctrl mux stab switch startup \
	  --corner ff_hot_low,ss_cold_rlow,ff_cold_rhigh --out $(BUILD)/crossings || status=1; \
	signoff sim benches/crossings.toml lshift --corner ss_cold_high --out $(BUILD)/crossings_lshift || status=1; \
	cat $(BUILD)/crossings/spec/table.md $(BUILD)/crossings_lshift/spec/table.md; exit $$status

# Collect the block figures of the last sign-off run
table: | tools
	@tclsh scripts/block_table.tcl $(BUILD)/signoff/gamux/spec/values.csv $(BUILD)/block_table.md
	@cat $(BUILD)/block_table.md

# Settle all twelve channel and gain states on the model, and take a long distortion record
# The model's parameters come from the block decks at CORNER, through signoff's own header
# and cells. These records are not part of CI.
CORNER ?= tt

model-scan: netlist layout model
	@rm -rf $(BUILD)/model_scan
	@mkdir -p $(BUILD)/model_scan
	signoff sim signoff/gamux.toml model_scan --corner $(CORNER) --out $(BUILD)/model_scan/signoff
	@cp $(BUILD)/model_scan/signoff/spec/model_scan/$(CORNER)/scan.txt \
	  $(BUILD)/model_scan/signoff/spec/model_scan/$(CORNER)/settling.txt $(BUILD)/model_scan/
	@cat $(BUILD)/model_scan/settling.txt

model-thd: netlist layout model
	@rm -rf $(BUILD)/model_thd
	@mkdir -p $(BUILD)/model_thd
	signoff sim signoff/gamux.toml model_thd --corner $(CORNER) --at vdd=3.0 --out $(BUILD)/model_thd/signoff
	@cp $(BUILD)/model_thd/signoff/spec/model_thd/$(CORNER)_vdd_3.0/spectrum.txt \
	  $(BUILD)/model_thd/signoff/spec/model_thd/$(CORNER)_vdd_3.0/thd.txt $(BUILD)/model_thd/
	@cat $(BUILD)/model_thd/thd.txt

# Budget the gain-4 input offset by device group at tt on the schematic; this run is not part of CI
# It keeps the table of groups, the short table and every device's figures in build/offset_budget.
offset-budget: netlist
	@rm -rf $(BUILD)/offset_budget
	@mkdir -p $(BUILD)/offset_budget
	signoff sim signoff/gamux.toml offset_budget --corner tt --schematic -j 1 --out $(BUILD)/offset_budget/signoff
	@cp $(BUILD)/offset_budget/signoff/spec/offset_budget/tt/budget.rst \
	  $(BUILD)/offset_budget/signoff/spec/offset_budget/tt/summary.rst \
	  $(BUILD)/offset_budget/signoff/spec/offset_budget/tt/devices.rst $(BUILD)/offset_budget/
	@cat $(BUILD)/offset_budget/summary.rst

# Draw the datasheet's plots into doc/plots; this target is not part of CI and needs gnuplot
# RUNS is the spec folder of a sign-off run (make check) or of signoff sim --out DIR.
RUNS ?= $(BUILD)/signoff/gamux/spec
MODEL_THD ?= $(BUILD)/model_thd
MODEL_SCAN ?= $(BUILD)/model_scan
PYTHON_EXE ?= python3
LAYERS = $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp

# Write the datasheet's tables into doc/tables from a sign-off run (make check) and the two
# model records; this target is not part of CI
CORE_RUNS ?= $(BUILD)/signoff/gamux_core/spec

datasheet: | tools
	tclsh scripts/datasheet_tables.tcl $(RUNS) $(CORE_RUNS) $(MODEL_SCAN) $(MODEL_THD) doc/tables

plots: plots-gain plots-thd plots-scan plots-layout

plots-gain: | tools
	tclsh scripts/plots/gain.tcl $(RUNS) $(BUILD)/plots doc/plots/gain.png

plots-thd: | tools
	tclsh scripts/plots/thd.tcl $(MODEL_THD) $(RUNS) $(BUILD)/plots doc/plots/thd_gain2.png

plots-scan: | tools
	tclsh scripts/plots/scan.tcl $(MODEL_SCAN) $(BUILD)/plots doc/plots/scan.png

plots-layout: layout
	@for cell in $(DRAWN); do \
	  $(PYTHON_EXE) scripts/plots/layout.py $(BUILD)/layout/$$cell.gds $(LAYERS) doc/plots/$$cell.png || exit 1; \
	done

# Test the plot generators on the inputs in tests/cases/plots
plots-test: layout
	@mkdir -p $(BUILD)/plots-tests
	tclsh tests/plots.test.tcl -tmpdir $(CURDIR)/$(BUILD)/plots-tests

clean:
	rm -rf $(BUILD)
