# ==============================================================================
# logic_corners.tcl  Liberty corners and loads of the mapped logic
# ==============================================================================

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

define_corners typical slow fast
read_liberty -corner typical $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty -corner slow    $kit/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast    $kit/lib/sky130_fd_sc_hd__ff_100C_1v95.lib

proc constrain_logic {} {
  # The library sets no fanout limit, so the design carries its own
  set_max_fanout 16 [current_design]

  # 5 MHz clock, inputs from kit buffers, select lines into the tap switches
  create_clock -name clk -period 200 [get_ports clk]
  set_input_transition 1.0 [all_inputs]
  set_load 0.012 [all_outputs]
}
