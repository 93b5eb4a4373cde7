// ==============================================================================
// riesine_logic_tb.sv  Self-checking testbench for the Riesine logic
// ==============================================================================

`timescale 1ns / 1ps

module riesine_logic_tb;

  localparam int  TAPS   = 33;
  localparam int  MIDDLE = 16;
  localparam int  SETTLE = 64;
  localparam real PERIOD = 200.0;
  localparam int  SEED   = 20240611;
  localparam int  MESSAGE_LIMIT = 40;

  logic        clk = 1'b0;
  logic        rst = 1'b0;
  logic [3:0]  div = 'x;
  logic [32:0] sel;
  logic [32:0] sel_n;
  logic        slope;

  riesine_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  `include "tb_common.svh"

  // ----------------------------------------------------------------------------
  // Monitor
  // ----------------------------------------------------------------------------

  // Sampled at the falling edge, when every output has settled. edge_count
  // counts rising edges since reset release. The counter reloads from div as
  // it stood two rising edges before a step (two synchroniser stages).
  int          edge_count;
  logic [3:0]  div_history [3];
  bit          monitor_on;
  bit          history_valid;
  bit          armed;
  int          expected_edge;
  logic [32:0] previous_sel;
  logic        previous_slope;

  int steps;
  int slope_falls;
  int slope_rises;
  int xz_errors;
  int onehot_errors;
  int move_errors;
  int cadence_errors;
  int slope_errors;
  int reset_errors;

  always @(posedge clk) begin
    div_history[2] <= div_history[1];
    div_history[1] <= div_history[0];
    div_history[0] <= div;
    if (rst) edge_count <= 0;
    else     edge_count <= edge_count + 1;
  end

  always @(negedge clk) begin
    if (unknown({sel, sel_n, slope})) begin
      xz_errors++;
      note($sformatf("X or Z output sel=%h sel_n=%h slope=%b", sel, sel_n, slope));
    end

    if (rst) begin
      if (sel !== tap(MIDDLE) || sel_n !== ~tap(MIDDLE) || slope !== 1'b1) begin
        reset_errors++;
        note($sformatf("reset state wrong sel=%h slope=%b", sel, slope));
      end
      history_valid = 1'b0;
      armed         = 1'b1;
      expected_edge = SETTLE;
    end else if (monitor_on) begin
      if (!$onehot(sel) || sel_n !== ~sel) begin
        onehot_errors++;
        note($sformatf("ring not one-hot sel=%h sel_n=%h", sel, sel_n));
      end

      if (history_valid && sel !== previous_sel) begin
        steps++;
        if (position(sel) != position(previous_sel) + (previous_slope ? 1 : -1)) begin
          move_errors++;
          note($sformatf("token moved from %0d to %0d with slope %b",
                         position(previous_sel), position(sel), previous_slope));
        end
        if (armed && edge_count != expected_edge) begin
          cadence_errors++;
          note($sformatf("step at edge %0d, expected %0d", edge_count, expected_edge));
        end
        armed         = 1'b1;
        expected_edge = edge_count + ratio(div_history[2]);
      end else if (history_valid && armed && edge_count >= expected_edge) begin
        cadence_errors++;
        note($sformatf("no step at edge %0d", expected_edge));
        armed = 1'b0;
      end

      if (history_valid && slope !== previous_slope) begin
        if (slope) slope_rises++;
        else       slope_falls++;
        if (sel === previous_sel || sel !== (slope ? tap(0) : tap(TAPS - 1))) begin
          slope_errors++;
          note($sformatf("slope turned %b on tap %0d", slope, position(sel)));
        end
      end
      if (history_valid && sel !== previous_sel && slope === previous_slope
          && (sel === tap(0) || sel === tap(TAPS - 1))) begin
        slope_errors++;
        note($sformatf("slope stayed %b on arrival at tap %0d", slope, position(sel)));
      end

      history_valid = 1'b1;
    end else begin
      history_valid = 1'b0;
      armed         = 1'b0;
    end

    previous_sel   = sel;
    previous_slope = slope;
  end

  function automatic int monitor_errors();
    return xz_errors + onehot_errors + move_errors + cadence_errors + slope_errors
         + reset_errors;
  endfunction

  // ----------------------------------------------------------------------------
  // Stimulus tasks
  // ----------------------------------------------------------------------------

  // Reset is asserted between edges and released just after a rising edge,
  // as the release synchroniser on the always-on rail does.
  task automatic restart(input logic [3:0] code);
    @(negedge clk);
    #13 rst = 1'b1;
    div = code;
    repeat (3) @(posedge clk);
    #1 rst = 1'b0;
  endtask

  task automatic wait_slope(input logic level, input int limit, output bit found);
    found = 1'b0;
    for (int n = 0; n < limit && !found; n++) begin
      @(negedge clk);
      found = (slope === level);
    end
  endtask

  task automatic run_clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  // ----------------------------------------------------------------------------
  // Tests
  // ----------------------------------------------------------------------------

  task automatic test_reset_from_x();
    begin_test("reset from unknown state");
    #1 rst = 1'b1;
    #5;
    check(!unknown({sel, sel_n, slope}), "outputs unknown 5 ns into reset");
    run_clocks(2);
    div = 4'd0;
    run_clocks(2);
    check(sel === tap(MIDDLE) && slope === 1'b1, "reset state not tap 16, slope high");
    @(posedge clk);
    #1 rst = 1'b0;
    monitor_on = 1'b1;
    run_clocks(400);
    check(steps > 100, "ring did not run after reset");
    end_test();
  endtask

  task automatic test_settle_wait(input logic [3:0] code);
    int first_step;
    begin_test($sformatf("64-clock wait after reset, div %0d", code));
    restart(code);
    first_step = -1;
    for (int n = 1; n <= SETTLE + 8 && first_step < 0; n++) begin
      @(negedge clk);
      if (sel !== tap(MIDDLE)) first_step = edge_count;
      else check(slope === 1'b1, "slope low during the wait");
    end
    check(first_step == SETTLE, $sformatf("first step at edge %0d", first_step));
    check(sel === tap(MIDDLE + 1), "first step did not go up to tap 17");
    end_test();
  endtask

  task automatic test_async_reset();
    begin_test("asynchronous reset mid-walk");
    restart(4'd1);
    run_clocks(SETTLE + 37 * 4);
    @(posedge clk);
    #(PERIOD * 0.37) rst = 1'b1;
    #5;
    check(sel === tap(MIDDLE) && sel_n === ~tap(MIDDLE) && slope === 1'b1,
          "reset did not act within 5 ns");
    repeat (3) @(posedge clk);
    #1 rst = 1'b0;
    run_clocks(SETTLE + 40);
    check(position(sel) > MIDDLE, "ring did not restart after reset");
    end_test();
  endtask

  task automatic test_period(input logic [3:0] code);
    bit  found;
    int  limit;
    int  start_edge;
    int  start_steps;
    int  clocks;
    real kilohertz;
    begin_test($sformatf("period at div %0d", code));
    restart(code);
    limit = 64 * ratio(code) + 2 * SETTLE;
    wait_slope(1'b0, limit, found);
    check(found, "slope never fell");
    wait_slope(1'b1, limit, found);
    check(found, "slope never rose");
    start_edge  = edge_count;
    start_steps = steps;
    wait_slope(1'b0, limit, found);
    wait_slope(1'b1, limit, found);
    check(found, "second period not complete");
    clocks    = edge_count - start_edge;
    kilohertz = 5.0e3 / clocks;
    $display("  div %0d: %0d steps, %0d clocks per period, %.4f kHz",
             code, steps - start_steps, clocks, kilohertz);
    check(steps - start_steps == 64, "period is not 64 steps");
    check(clocks == 64 * ratio(code), $sformatf("period is %0d clocks", clocks));
    end_test();
  endtask

  task automatic test_long_steps(input logic [3:0] code);
    int start_steps;
    begin_test($sformatf("step interval at div %0d", code));
    restart(code);
    start_steps = steps;
    run_clocks(SETTLE + 3 * ratio(code) + 4);
    check(steps - start_steps == 4, $sformatf("%0d steps, expected 4", steps - start_steps));
    check(sel === tap(MIDDLE + 4), "token not on tap 20");
    end_test();
  endtask

  task automatic test_slope_ends();
    int falls;
    int rises;
    begin_test("slope turns at the end taps");
    restart(4'd0);
    falls = slope_falls;
    rises = slope_rises;
    run_clocks(SETTLE + 3 * 128);
    check(slope_falls - falls == 3, $sformatf("%0d falls, expected 3", slope_falls - falls));
    check(slope_rises - rises == 3, $sformatf("%0d rises, expected 3", slope_rises - rises));
    end_test();
  endtask

  task automatic test_recovery(input logic [32:0] bad, input logic [3:0] code,
                               input string label);
    int limit;
    int clocks;
    int expected;
    begin_test($sformatf("recovery from %s, div %0d", label, code));
    restart(code);
    run_clocks(SETTLE + 11 * ratio(code) + 1);
    monitor_on = 1'b0;
    @(negedge clk);
    forced_sel = bad;
    force dut.sel = forced_sel;
    @(negedge clk);
    release dut.sel;
    limit  = 64 * ratio(code);
    clocks = 0;
    while (clocks < limit && !($onehot(sel) && sel_n === ~sel)) begin
      @(negedge clk);
      clocks++;
    end
    check(clocks < limit, "no recovery within one period");
    expected = bad == '0 ? MIDDLE : position(bad);
    check(position(sel) >= expected - 1 && position(sel) <= expected + 1,
          $sformatf("recovered on tap %0d, expected %0d", position(sel), expected));
    $display("  %s: one-hot again after %0d clocks", label, clocks);
    monitor_on = 1'b1;
    run_clocks(2 * limit);
    end_test();
  endtask

  task automatic test_random_div();
    int seed;
    int start_steps;
    begin_test("div changed at random times");
    restart(4'd0);
    seed        = SEED;
    start_steps = steps;
    for (int n = 0; n < 60; n++) begin
      run_clocks($unsigned($random(seed)) % 300 + 1);
      @(posedge clk);
      #($unsigned($random(seed)) % 199 + 1);
      div = 4'($unsigned($random(seed)) % 6);
    end
    run_clocks(400);
    check(steps - start_steps > 200, $sformatf("only %0d steps", steps - start_steps));
    end_test();
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  logic [3:0] codes      [6] = '{4'd0, 4'd1, 4'd2, 4'd3, 4'd4, 4'd7};
  logic [3:0] long_codes [4] = '{4'd10, 4'd13, 4'd14, 4'd15};

  initial begin
    test_reset_from_x();
    test_settle_wait(4'd0);
    test_settle_wait(4'd6);
    test_async_reset();

    foreach (codes[i]) test_period(codes[i]);
    foreach (long_codes[i]) test_long_steps(long_codes[i]);
    test_slope_ends();

    test_recovery('0,                              4'd0, "empty ring");
    test_recovery(tap(5) | tap(20),                4'd0, "two tokens");
    test_recovery(tap(0) | tap(32),                4'd2, "tokens on both ends");
    test_recovery(tap(31) | tap(32),               4'd1, "adjacent tokens");
    test_recovery('1,                              4'd0, "full ring");
    test_recovery('0,                              4'd3, "empty ring");

    test_random_div();

    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
