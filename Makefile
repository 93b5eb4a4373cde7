# ==============================================================================
# Makefile  Builds, tests and simulates the Riesine macro
# ==============================================================================

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3

KIT      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY  := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS    := $(KIT)/spice/sky130_fd_sc_hd.spice
LOGIC    := build/logic
VENV     := build/venv
TOP_RUN  := build/signoff/riesine.sim.top/spec/top/tt

.PHONY: all venv test logic logic-test array-check top clean-build

# ------------------------------------------------------------------------------
# Everything built from source
# ------------------------------------------------------------------------------

all: logic array-check

clean-build:
	rm -rf $(LOGIC) build/array build/signoff

# ------------------------------------------------------------------------------
# Python environment for the measurement tests and plots
# ------------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: venv
	$(VENV)/bin/python -m pytest -q tests --ignore=tests/logic
	$(MAKE) --no-print-directory logic-test

# ------------------------------------------------------------------------------
# Main job: the whole circuit at 39.06 kHz, typical corner
# ------------------------------------------------------------------------------

top: venv logic
	signoff sim signoff/riesine.toml top --corner tt
	$(VENV)/bin/python -m riesine_tools.plot_top $(TOP_RUN) build/top_tt.png
	@echo "top: waveforms plotted to build/top_tt.png"

# ------------------------------------------------------------------------------
# String netlist
# ------------------------------------------------------------------------------
# The committed netlist must equal what its generator writes.

array-check: build/array/riesine_array.spice
	cmp $< spice/riesine_array.spice

build/array/riesine_array.spice: scripts/gen_array.py
	@mkdir -p build/array
	$(PYTHON) scripts/gen_array.py $@

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

logic: $(LOGIC)/riesine_logic.spice
	@grep -m1 'cells$$' $(LOGIC)/riesine_logic.stat | awk '{print "riesine_logic: " $$1 " cells"}'
	@echo "riesine_logic: wrote $(LOGIC)/riesine_logic.v and $(LOGIC)/riesine_logic.spice"

# abc hangs where TMPDIR is long
$(LOGIC)/riesine_logic.v: rtl/riesine_logic.sv scripts/synth_logic.tcl
	@mkdir -p $(LOGIC)
	LIBERTY=$(LIBERTY) OUTPUT=$@ TMPDIR=/tmp yosys -q -l $(LOGIC)/synth.log -c scripts/synth_logic.tcl

$(LOGIC)/riesine_logic.spice: $(LOGIC)/riesine_logic.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py --cells $(CELLS) --liberty $(LIBERTY) $< $@

logic-test:
	$(PYTHON) tests/logic/run_logic_tests.py
