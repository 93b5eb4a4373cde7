// ==============================================================================
// model_sine_tb.sv  Sine of the real-number model, sampled per clock
// ==============================================================================

`timescale 1ns / 1ps

module model_sine_tb;

  localparam real HALF_PERIOD = 100.0;

  logic       clk = 1'b0;
  logic       pd  = 1'b1;
  logic [3:0] div;
  logic [1:0] fsel;
  real        sine;
  logic       cosine;

  int    div_code;
  int    fsel_code;
  int    settle_periods;
  int    periods;
  string samples_path;
  int    fd;
  int    clocks_per_period;

  riesine_model dut (
    .clk    (clk),
    .pd     (pd),
    .div    (div),
    .fsel   (fsel),
    .sine   (sine),
    .cosine (cosine)
  );

  always #(HALF_PERIOD) clk = ~clk;

  initial begin
    div_code       = 0;
    fsel_code      = 3;
    settle_periods = 4;
    periods        = 16;
    samples_path   = "model_sine.txt";
    void'($value$plusargs("div=%d", div_code));
    void'($value$plusargs("fsel=%d", fsel_code));
    void'($value$plusargs("settle=%d", settle_periods));
    void'($value$plusargs("periods=%d", periods));
    void'($value$plusargs("samples=%s", samples_path));
    div  = div_code[3:0];
    fsel = fsel_code[1:0];
    clocks_per_period = 64 << ((div_code > 13 ? 13 : div_code) + 1);

    // Power-down, release on a falling edge, then the start hold and the wait
    repeat (10) @(posedge clk);
    @(negedge clk) pd = 1'b0;
    wait (dut.buffer_on);
    @(negedge dut.cosine);
    repeat (settle_periods * clocks_per_period) @(posedge clk);

    // One sample after each rising edge, once the model has advanced
    fd = $fopen(samples_path, "w");
    if (fd == 0)
      $fatal(1, "model_sine_tb: cannot write %s", samples_path);
    $fdisplay(fd, "# model sine, div %0d, fsel %0d, %0d periods of %0d clocks",
              div_code, fsel_code, periods, clocks_per_period);
    repeat (periods * clocks_per_period) begin
      @(posedge clk);
      #1;
      $fdisplay(fd, "%.9e %.9e", $realtime * 1e-9, sine);
    end
    $fclose(fd);
    $finish;
  end

endmodule
