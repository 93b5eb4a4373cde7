# ==============================================================================
# repair_logic.tcl  Buffers and sizes the mapped logic to the library limits
# ==============================================================================

source [file join [file dirname [info script]] logic_corners.tcl]

read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
read_verilog $::env(INPUT)
link_design riesine_logic
constrain_logic

set_dont_use {*lpflow* *probe* *clkdly* *dlygate* *dlymetal*}

# No placement yet, so buffers go in by fanout and pin load alone
repair_design -pre_placement

write_verilog $::env(OUTPUT)
