# ==============================================================================
# config.mk  ORFS configuration of the Riesine logic (sky130hd)
# ==============================================================================
# Run through scripts/run_flow.py, which gives DESIGN_CONFIG as an absolute
# path, so the repository's root is found from this file's folder.

RIESINE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
RIESINE_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = riesine_logic
export DESIGN_NICKNAME = riesine_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(RIESINE_ROOT)/rtl/riesine_logic.sv
export SDC_FILE           = $(RIESINE_ROOT)/flow/riesine_logic/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair timing at both sign-off corners, not only at the platform's typical
# one. Synthesis still maps against the typical Liberty (LIB_FILES).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(RIESINE_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(RIESINE_LIBS)/sky130_fd_sc_hd__ff_100C_1v95.lib

# About 60 flip-flops and 200 gates: a small core, loosely filled
export CORE_UTILIZATION = 35
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55

# The H-tree splits its 56 sinks evenly, four leaves of 14, within the design's
# fanout limit of 16. At the default unbalance ratio of 0.6 one leaf drove 18.
# The flow's own arguments, with the ratio added:
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 16 \
                  -clustering_unbalance_ratio 0.5

# Hold is repaired past zero, so the final timing keeps a margin
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0
export TNS_END_PERCENT    = 100

export NUM_CORES ?= 2
