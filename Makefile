# ==============================================================================
# Makefile  Builds, tests and simulates the Riesine macro
# ==============================================================================

PDK_ROOT ?= /opt/pdk
PYTHON     ?= python3
PYTHON_EXE ?= python3

KIT      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY  := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS    := $(KIT)/spice/sky130_fd_sc_hd.spice
LOGIC    := build/logic
VENV     := build/venv
TOP_RUN  := build/signoff/riesine.sim.top/spec/top/tt

.PHONY: all venv test logic logic-test logic-limits array-check select-check array-layout array-plot top clean-build logic-qualify crossings model-compare

# ------------------------------------------------------------------------------
# Everything built from source
# ------------------------------------------------------------------------------

all: logic array-check select-check array-layout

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

top: venv logic array-layout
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
# Select sequence of the analog path bench
# ------------------------------------------------------------------------------
# The committed include must equal what its generator writes from the RTL.

select-check: build/select/select_sequence.spice
	cmp $< benches/select_sequence.spice

build/select/select_sequence.spice: scripts/gen_select_sequence.py rtl/riesine_logic.sv riesine_tools/ring_reference.sv
	@mkdir -p build/select
	$(PYTHON) scripts/gen_select_sequence.py $@

# ------------------------------------------------------------------------------
# String layout
# ------------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

array-layout: build/array/riesine_array.gds

build/array/riesine_array.gds: scripts/draw_array.tcl
	@mkdir -p build/array
	ARRAY_OUT=build/array magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/array/draw.log 2>&1 \
	  || { tail -20 build/array/draw.log; exit 1; }
	@grep -h '^riesine_array:' build/array/draw.log

array-plot: build/array/riesine_array.gds scripts/plot_array.py
	$(PYTHON_EXE) scripts/plot_array.py $< doc/riesine_array.png

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

logic: $(LOGIC)/riesine_logic.spice
	@grep -c '^X' $(LOGIC)/riesine_logic.spice | awk '{print "riesine_logic: " $$1 " cells"}'
	@echo "riesine_logic: wrote $(LOGIC)/riesine_logic.v and $(LOGIC)/riesine_logic.spice"

# abc hangs where TMPDIR is long
$(LOGIC)/riesine_logic_synth.v: rtl/riesine_logic.sv scripts/synth_logic.tcl
	@mkdir -p $(LOGIC)
	LIBERTY=$(LIBERTY) OUTPUT=$@ TMPDIR=/tmp yosys -q -l $(LOGIC)/synth.log -c scripts/synth_logic.tcl

# Abc leaves high-fanout nets such as the divider's step far over the
# library's slew limit, so the resizer buffers them at three corners.
$(LOGIC)/riesine_logic.v: $(LOGIC)/riesine_logic_synth.v scripts/repair_logic.tcl scripts/logic_corners.tcl
	cd $(LOGIC) && INPUT=riesine_logic_synth.v OUTPUT=riesine_logic.v \
	  openroad -no_splash -exit $(CURDIR)/scripts/repair_logic.tcl > repair.log 2>&1 \
	  || { tail -20 repair.log; exit 1; }
	@grep -h 'RSZ-0038\|RSZ-0039' $(LOGIC)/repair.log || true

$(LOGIC)/riesine_logic.spice: $(LOGIC)/riesine_logic.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py --cells $(CELLS) --liberty $(LIBERTY) \
	  --ports clk,rst,div,sel,sel_n,slope $< $@

logic-limits: $(LOGIC)/riesine_logic.v
	NETLIST=$(LOGIC)/riesine_logic.v sta -no_splash -exit scripts/check_logic_limits.tcl

logic-test:
	$(PYTHON) tests/logic/run_logic_tests.py

# ------------------------------------------------------------------------------
# Logic alone against the RTL at every clock, outside CI
# ------------------------------------------------------------------------------
# A corner takes more than an hour of CPU, so run this with make -j3. Each
# corner gets its own folder, because signoff locks a folder while it runs.

QUALIFY := tt slow fast

.PHONY: $(QUALIFY:%=logic-qualify-%)

logic-qualify: $(QUALIFY:%=logic-qualify-%)

$(QUALIFY:%=logic-qualify-%): logic-qualify-%: logic
	signoff sim benches/logic_alone.toml logic_alone --corner $* -j 1 --out build/signoff/logic_alone.$*
	grep -qx 'token_errors = 0' build/signoff/logic_alone.$*/spec/logic_alone/$*/post.log
	grep -qx 'count_errors = 0' build/signoff/logic_alone.$*/spec/logic_alone/$*/post.log

# ------------------------------------------------------------------------------
# Block benches at the corner crossings, outside CI
# ------------------------------------------------------------------------------
# Mismatch rows run their nominal sample here, so taps and offset print the
# systematic figure. The log is kept beside the run folders.

CROSSINGS        := ss_cold,ff_hot_low,ss_hot_low,ff_cold_high,ss_passives_low,ff_passives_high
CROSSING_BENCHES := taps offset filter buffer_loop logic_alone wake


crossings: logic
	@mkdir -p build/signoff
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --samples 0 -j 3 --out build/signoff/crossings > build/signoff/crossings.log 2>&1; \
	  status=$$?; cat build/signoff/crossings.log; exit $$status

# ------------------------------------------------------------------------------
# Transistor SFDR against the model, outside CI
# ------------------------------------------------------------------------------
# One analog path run of 538 us at the typical corner, about 100 CPU-minutes.

model-compare: array-layout build/select/select_sequence_long.spice
	signoff sim benches/long_sfdr.toml long_sfdr --corner tt -j 1 --out build/signoff/long_sfdr

build/select/select_sequence_long.spice: scripts/gen_select_sequence.py rtl/riesine_logic.sv riesine_tools/ring_reference.sv
	@mkdir -p build/select
	$(PYTHON) scripts/gen_select_sequence.py $@ 2700

# ------------------------------------------------------------------------------
# Recommended fsel for every div code, outside CI
# ------------------------------------------------------------------------------
# Three AC runs of under a CPU-minute each, one corner at a time.

LAG_CORNERS := tt slow fast
LAG_RUNS    := build/signoff/lag
LAG_TABLE   := build/lag_table.md

.PHONY: lag-table

lag-table:
	for corner in $(LAG_CORNERS); do \
	  signoff sim benches/lag.toml lag --corner $$corner -j 1 --out $(LAG_RUNS).$$corner || exit 1; \
	done
	$(PYTHON) scripts/lag_table.py $(LAG_CORNERS:%=$(LAG_RUNS).%) --output $(LAG_TABLE)
	@echo "lag-table: wrote $(LAG_TABLE)"
