# KAYCOL build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := kaycol_pixel kaycol_colload kaycol_sampler kaycol_ota kaycol_bias kaycol_trimdac kaycol_latch kaycol_sscomp
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all xschem
all: xschem

xschem: $(NETLISTS)

# Netlist one leaf cell
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# Draw the core and picture it
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := $(wildcard layout/*.tcl)

.PHONY: layout
layout: build/layout/kaycol_core.gds

build/layout/kaycol_core.gds: $(LAYOUT)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kaycol_core.tcl < /dev/null
	@test -s $@ || { echo "$@: Magic wrote no layout"; exit 1; }

doc/img/kaycol_core_layout.png: build/layout/kaycol_core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# Compile the logic for co-simulation
TRIM_RTL := rtl/kaycol_sar.sv rtl/kaycol_trimdec.sv rtl/kaycol_trimlogic.sv
RTL := $(TRIM_RTL) rtl/kaycol_count.sv rtl/kaycol_collogic.sv
COSIM_VVP := build/rtl/kaycol_trimlogic_cosim.vvp build/rtl/kaycol_collogic_cosim.vvp build/rtl/kaycol_count_cosim.vvp
# The kit's functional cell models give the clock gate
CELL_MODELS := -DFUNCTIONAL -DUNIT_DELAY=\#1 \
  -l $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
  -l $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v

.PHONY: rtl
rtl: $(COSIM_VVP)

# d_cosim runs the first top-level module, so each program has exactly one
build/rtl/kaycol_trimlogic_cosim.vvp: $(TRIM_RTL) rtl/kaycol_trimlogic_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s kaycol_trimlogic_cosim -o $@ $(CELL_MODELS) $^

# The wrappers that make CCLK from its enable are bench adaptors
build/rtl/kaycol_collogic_cosim.vvp: $(RTL) benches/models/kaycol_cclk.sv benches/models/kaycol_collogic_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s kaycol_collogic_cosim -o $@ $(CELL_MODELS) $^

build/rtl/kaycol_count_cosim.vvp: rtl/kaycol_count.sv benches/models/kaycol_cclk.sv benches/models/kaycol_count_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s kaycol_count_cosim -o $@ $(CELL_MODELS) $^

# Take the column logic through the stock flow
FLOW_HOME ?= /opt/orfs/flow
FLOW_RTL := rtl/kaycol_sar.sv rtl/kaycol_trimdec.sv rtl/kaycol_trimlogic.sv rtl/kaycol_count.sv rtl/kaycol_collogic.sv
FLOW_FILES := $(wildcard flow/*)
FLOW_RESULTS := build/flow/results/sky130hd/kaycol_collogic/base
FLOW_GATES := build/flow/kaycol_collogic_gates.spice
FLOW_MATCH := benches/models/kaycol_collogic_cosim.spice
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: flow
flow: $(FLOW_GATES)

# The stock flow tracks neither the RTL nor its configuration, so a change reruns it from synthesis.
$(FLOW_RESULTS)/6_final.odb: $(FLOW_RTL) $(FLOW_FILES)
	rm -rf build/flow
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk finish
	@for file in 6_final.odb 6_final.v 6_final.spef; do \
	  test -s $(FLOW_RESULTS)/$$file || { echo "flow: no $(FLOW_RESULTS)/$$file"; exit 1; }; done

# Type the routed gates out in SPICE
$(FLOW_GATES): $(FLOW_RESULTS)/6_final.odb scripts/gates_spice.py $(FLOW_MATCH)
	python3 scripts/gates_spice.py --netlist $(FLOW_RESULTS)/6_final.v --spef $(FLOW_RESULTS)/6_final.spef \
	  --library $(CELL_SPICE) --match $(FLOW_MATCH) --output $@

# Main job and checks
CONFIGS := $(wildcard signoff/kaycol*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTEST ?= python3 -m pytest
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: build channel test signoff unit clean
build: xschem rtl layout flow

# Read out one row with calibration at the typical corner
channel: build
	signoff sim signoff/kaycol.toml channel --corner tt

# Run the configurations side by side, each into its own log, then show the logs in turn
signoff: build
	@mkdir -p build/logs
	@for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); echo "signoff run $$config (log build/logs/$$name.log)"; \
	  ( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); echo "signoff run $$config"; cat build/logs/$$name.log; \
	  code=$$(cat build/logs/$$name.status 2>/dev/null || echo 1); \
	  [ "$$code" = 0 ] || { echo "signoff run $$config exited with $$code"; status=1; }; \
	done; exit $$status

unit:
	$(PYTEST) -q tests

test: signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	$(PYTEST) -q tests

clean:
	rm -rf build

# Make the datasheet's Python
VENV := build/venv
$(VENV)/bin/python:
	python3 -m venv --system-site-packages $(VENV)

# Channel row at tt with the counter as gates through both conversions, outside CI
.PHONY: power-gates
power-gates: build
	@mkdir -p build/power_gates
	@start=$$(date +%s); signoff sim signoff/kaycol.toml channel_gates --corner tt --out build/power_gates; \
	  code=$$?; echo "power-gates: $$(( $$(date +%s) - start )) s"; exit $$code
	cat build/power_gates/spec/table.md

# Trim bench over 100 mismatch samples at ss and ff, outside CI
.PHONY: mismatch
mismatch: build
	signoff sim signoff/kaycol.toml trim --corner ss,ff --samples 100 --out build/mismatch
	cat build/mismatch/spec/table.md

# Write the datasheet from the last sign-off run
# DATASHEET_FLAGS points it at a recorded run instead (--spec, --crossings, --core, --model, --commit).
.PHONY: datasheet
datasheet: $(VENV)/bin/python
	$(VENV)/bin/pip install -q matplotlib
	PYTHON_EXE=$(PYTHON_EXE) $(VENV)/bin/python scripts/datasheet.py $(DATASHEET_FLAGS)

# Rewrite the trim DAC's regular array from its writer
PYTHON ?= python3

.PHONY: schematics
schematics:
	$(PYTHON) xschem/gen_trimdac.py
