// ==============================================================================
// converter_small.v  Hand-written gate netlist for the converter test
// ==============================================================================

module small_ring(clk, rst_n, d, q, q_n);
  input clk;
  input rst_n;
  input [1:0] d;
  output [1:0] q;
  output q_n;
  wire \mid[0] ;
  wire _7_;
  wire low;

  // Named pins in another order than the kit's .subckt line
  sky130_fd_sc_hd__dfrtp_1 _12_ (
    .Q(q[1]),
    .RESET_B(rst_n),
    .D(\mid[0] ),
    .CLK(clk)
  );
  sky130_fd_sc_hd__nand2_1 \gate.a  (
    .Y(\mid[0] ),
    .B(d[1]),
    .A(d[0])
  );
  sky130_fd_sc_hd__inv_1 _13_ (
    .A(_7_),
    .Y(q_n)
  );

  // HI left open
  sky130_fd_sc_hd__conb_1 tie (
    .LO(low)
  );
  sky130_fd_sc_hd__dfrtp_1 _14_ (.CLK(clk), .D(low), .RESET_B(rst_n), .Q(q[0]));
  assign _7_ = q[1];
endmodule
