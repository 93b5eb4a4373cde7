// ==============================================================================
// ring_reference.sv  RTL select, slope and count after each clock
// ==============================================================================

`timescale 1ns / 1ps

module ring_reference;

  parameter int CLOCKS = 16;
  parameter int DIV    = 0;

  localparam real PERIOD = 200.0;

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic [3:0]  div = 4'(DIV);
  logic [32:0] sel;
  logic [32:0] sel_n;
  logic        slope;

  riesine_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Release just after a rising edge, as the synchroniser does, and sample
  // each clock's state 3/4 of a period after its edge.
  initial begin
    repeat (3) @(posedge clk);
    #1 rst = 1'b0;

    for (int clock = 1; clock <= CLOCKS; clock++) begin
      @(posedge clk);
      #(PERIOD * 0.75);
      $write("%0d ", clock);
      for (int k = 0; k < 33; k++) $write("%b", sel[k]);
      $write(" %b ", slope);
      for (int k = 0; k < 14; k++) $write("%b", dut.count[k]);
      $write("\n");
    end

    $display("done %0d", CLOCKS);
    $finish;
  end

endmodule
