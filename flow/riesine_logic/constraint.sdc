# ==============================================================================
# constraint.sdc  Riesine logic in the stock OpenROAD flow
# ==============================================================================
# Read by the flow (SDC_FILE) and by scripts/run_flow.py when it times the
# routed block at the slow and the fast corner.

current_design riesine_logic

set clk_period 200.0
set io_budget  [expr {0.2 * $clk_period}]

# 5 MHz clock
create_clock -name clk -period $clk_period [get_ports clk]

# The library sets no fanout limit, so the design carries its own
set_max_fanout 16 [current_design]

# Inputs from kit buffers, select lines into the tap switches
set_input_transition 1.0 [all_inputs]
set_load 0.012 [all_outputs]

# div and rst come from registers on clk outside the block, sel, sel_n and
# slope go to the tap switches and the cosine output. 20 % of the period is
# left outside on either side; the earliest input is taken at the ideal edge,
# without the source register's clock latency or clock-to-output delay.
set data_inputs [all_inputs -no_clocks]
set_input_delay  -clock clk -max $io_budget $data_inputs
set_input_delay  -clock clk -min 0.0        $data_inputs
set_output_delay -clock clk -max $io_budget [all_outputs]
set_output_delay -clock clk -min 0.0        [all_outputs]

# 5 % derate on cells and nets, at every corner
set_timing_derate -early 0.95
set_timing_derate -late  1.05
