* small_ring in sky130_fd_sc_hd cells, 5 instances

.subckt small_ring vddl vss clk rstn d0 d1 q0 q1 qn
Xn12 clk mid_0_ rstn vss vss vddl vddl q1 sky130_fd_sc_hd__dfrtp_1
Xgate_a d0 d1 vss vss vddl vddl mid_0_ sky130_fd_sc_hd__nand2_1
Xn13 q1 vss vss vddl vddl qn sky130_fd_sc_hd__inv_1
Xtie vss vss vddl vddl Xtie_HI_open low sky130_fd_sc_hd__conb_1
Xn14 clk low rstn vss vss vddl vddl q0 sky130_fd_sc_hd__dfrtp_1
.ends small_ring
