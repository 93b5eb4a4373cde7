# ==============================================================================
# synth_logic.tcl  Maps the Riesine logic to sky130_fd_sc_hd cells
# ==============================================================================

yosys -import

set liberty $::env(LIBERTY)
set output  $::env(OUTPUT)

# Power-gated, probe and delay cells stay out of the map
set keep_out {-dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate* -dont_use *dlymetal*}

# Read
read_liberty -lib $liberty
read_slang rtl/riesine_logic.sv --top riesine_logic
hierarchy -check -top riesine_logic

# Generic synthesis
synth -top riesine_logic -flatten
opt -full
opt_clean -purge

# Flip-flops
# dfflibmap puts one reset inverter before every flip-flop. Merge them before
# abc, which would keep them all.
dfflibmap -liberty $liberty {*}$keep_out
opt_merge
opt_clean

# Clock buffer
# One clkbuf_8 drives all 56 flip-flops, so the clock edge they see does not
# depend on what drives the clk pin (a buf_2 gives about 0.8 ns on this load).
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_8 X:A

# Combinational logic
abc -liberty $liberty {*}$keep_out
opt_clean -purge

# Constants and ports
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge

# Report and write
tee -o [file rootname $output].stat stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr -nohex -nodec $output
