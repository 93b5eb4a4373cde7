// ==============================================================================
// converter_constant.v  Constant on a cell pin without a tie cell
// ==============================================================================

module small_ring(clk, q);
  input clk;
  output q;
  sky130_fd_sc_hd__dfrtp_1 _1_ (.CLK(clk), .D(1'b1), .RESET_B(1'b1), .Q(q));
endmodule
