// ==============================================================================
// converter_garbled.v  Broken netlist the converter must reject
// ==============================================================================

module small_ring(clk, q);
  input clk;
  output q;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(clk,
    .Y(q)
  ;
endmodule
