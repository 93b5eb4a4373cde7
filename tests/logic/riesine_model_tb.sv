// ==============================================================================
// riesine_model_tb.sv  Self-checking testbench for the Riesine model
// ==============================================================================

`timescale 1ns / 1ps

module riesine_model_tb;

  localparam int  TAPS      = 33;
  localparam int  MIDDLE    = 16;
  localparam int  SETTLE    = 64;
  localparam int  STAGES    = 3;
  localparam int  STEPS     = 64;
  localparam real PERIOD    = 200.0;
  localparam real WINDOW    = 60.0;
  localparam real MAX_LAG   = 40.0;
  localparam real CENTRE    = 0.9;
  localparam real DAC_MATCH = 10.0e-6;
  localparam int  MESSAGE_LIMIT = 60;

  logic       clk  = 1'b0;
  logic       pd   = 1'bx;
  logic [3:0] div  = 4'd0;
  logic [1:0] fsel = 2'd3;
  real        sine;
  logic       cosine;

  riesine_model dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  `include "tb_common.svh"

  // Lowest cutoff recommended for each div code
  function automatic logic [1:0] setting(input logic [3:0] code);
    if (code <= 2) return 2'd3;
    if (code <= 5) return 2'd2;
    if (code <= 9) return 2'd1;
    return 2'd0;
  endfunction

  function automatic int clocks(input realtime span);
    return $rtoi(span / PERIOD + 0.5);
  endfunction

  // ----------------------------------------------------------------------------
  // Unknown and NaN monitor
  // ----------------------------------------------------------------------------

  bit checking;
  int unknown_errors;
  int nan_errors;

  always @(cosine or dut.ring.sel or dut.ring.sel_n or dut.ring.slope)
    if (checking && unknown({cosine, dut.ring.sel, dut.ring.sel_n, dut.ring.slope})) begin
      unknown_errors++;
      note($sformatf("X or Z output cosine=%b sel=%h slope=%b",
                     cosine, dut.ring.sel, dut.ring.slope));
    end

  // ----------------------------------------------------------------------------
  // Walk monitor
  // ----------------------------------------------------------------------------

  // Each step is read a quarter clock after it, when slope has settled.
  // Slope changes on the same edge as the step, so the direction of a move is
  // the slope read after the previous step. The model updates dac on the
  // clock from the tap held over the clock before, so the dac read here is the
  // end of the previous step, the closest it comes to that step's tap.
  bit          walking;
  realtime     next_step;
  logic [32:0] previous_sel;
  logic        previous_slope;
  int          steps;
  int          walk_errors;
  real         dac_high;
  real         dac_low;

  task automatic arm_walk(input realtime first_step);
    previous_sel   = dut.ring.sel;
    previous_slope = dut.ring.slope;
    next_step      = first_step;
    walking        = 1'b1;
  endtask

  always @(dut.ring.sel)
    if (walking) begin : step_record
      realtime now;
      now = $realtime;
      #(PERIOD / 4);
      if (walking) begin
        steps++;
        if (!$onehot(dut.ring.sel) || dut.ring.sel_n !== ~dut.ring.sel) begin
          walk_errors++;
          note($sformatf("ring not one-hot sel=%h", dut.ring.sel));
        end else if (position(dut.ring.sel) != position(previous_sel) + (previous_slope ? 1 : -1)) begin
          walk_errors++;
          note($sformatf("token moved from %0d to %0d with slope %b",
                         position(previous_sel), position(dut.ring.sel), previous_slope));
        end
        if (next_step >= 0 && clocks(now - next_step) != 0) begin
          walk_errors++;
          note($sformatf("step %0d clocks off its time", clocks(now - next_step)));
        end
        next_step      = now + ratio(div) * PERIOD;
        previous_sel   = dut.ring.sel;
        previous_slope = dut.ring.slope;
        if (dut.dac > dac_high) dac_high = dut.dac;
        if (dut.dac < dac_low)  dac_low  = dut.dac;
      end
    end

  // ----------------------------------------------------------------------------
  // Extremes after the cosine edges
  // ----------------------------------------------------------------------------

  // The sine's maximum is searched over WINDOW degrees after each cosine
  // fall and its minimum after each rise. An extreme found at the end of the
  // window means that the sine was still moving away from the middle. dac is
  // read at the end of the step that the edge starts.
  localparam int EDGES = 4;

  bit      recording;
  bit      peak_open;
  bit      trough_open;
  realtime window;
  realtime step_time;
  realtime release_edge;
  realtime release_rise;
  int      falls;
  int      rises;
  realtime fall_time     [EDGES];
  realtime rise_time     [EDGES];
  realtime peak_time     [EDGES];
  realtime trough_time   [EDGES];
  real     peak          [EDGES];
  real     trough        [EDGES];
  logic    [32:0] fall_sel [EDGES];
  logic    [32:0] rise_sel [EDGES];
  real     fall_dac      [EDGES];
  real     rise_dac      [EDGES];

  task automatic clear_records();
    falls        = 0;
    rises        = 0;
    release_rise = -1;
    dac_high     = -1.0e9;
    dac_low      = 1.0e9;
  endtask

  always @(sine)
    if (checking && sine != sine) begin
      nan_errors++;
      note("sine is NaN");
    end

  // Only an open window wakes on the sine, which changes on every clock
  always begin
    wait (peak_open || trough_open);
    @(sine);
    if (peak_open && sine > peak[falls-1]) begin
      peak[falls-1]      = sine;
      peak_time[falls-1] = $realtime;
    end
    if (trough_open && sine < trough[rises-1]) begin
      trough[rises-1]      = sine;
      trough_time[rises-1] = $realtime;
    end
  end

  always @(cosine)
    if (recording) begin : edge_record
      if (cosine === 1'b1 && release_rise < 0) begin
        release_rise = $realtime;
      end else if (cosine === 1'b0 && falls < EDGES) begin
        fall_time[falls] = $realtime;
        peak_time[falls] = $realtime;
        peak[falls]      = -1.0e9;
        falls++;
        peak_open = 1'b1;
        #(PERIOD / 4);
        fall_sel[falls-1] = dut.ring.sel;
        #(step_time);
        fall_dac[falls-1] = dut.dac;
        #(window - step_time - PERIOD / 4);
        peak_open = 1'b0;
      end else if (cosine === 1'b1 && rises < EDGES) begin
        rise_time[rises]   = $realtime;
        trough_time[rises] = $realtime;
        trough[rises]      = 1.0e9;
        rises++;
        trough_open = 1'b1;
        #(PERIOD / 4);
        rise_sel[rises-1] = dut.ring.sel;
        #(step_time);
        rise_dac[rises-1] = dut.dac;
        #(window - step_time - PERIOD / 4);
        trough_open = 1'b0;
      end
    end

  // The walk monitor's errors count against each test. Unknown outputs and a
  // NaN sine are counted over the whole run and checked by a test of their own.
  function automatic int monitor_errors();
    return walk_errors;
  endfunction

  // ----------------------------------------------------------------------------
  // Stimulus tasks
  // ----------------------------------------------------------------------------

  // A monitor may still wait inside a window after a run that failed
  task automatic stop_monitors();
    walking     = 1'b0;
    recording   = 1'b0;
    peak_open   = 1'b0;
    trough_open = 1'b0;
    disable edge_record;
    disable step_record;
  endtask

  // pd is asserted and released between clock edges. fsel is only taken in
  // power-down, so every change of setting goes through one.
  task automatic power_down(input logic [3:0] code, input int count);
    stop_monitors();
    @(negedge clk);
    #13 pd = 1'b1;
    div  = code;
    fsel = setting(code);
    repeat (count) @(negedge clk);
  endtask

  task automatic power_up();
    @(negedge clk);
    #13 pd = 1'b0;
    @(posedge clk);
    release_edge = $realtime;
  endtask

  // First step: the synchroniser's three edges and the 64-clock wait
  function automatic realtime first_step();
    return release_edge + (STAGES + SETTLE - 1) * PERIOD;
  endfunction

  task automatic run_clocks(input int count);
    #(count * PERIOD);
  endtask

  // ----------------------------------------------------------------------------
  // Tests
  // ----------------------------------------------------------------------------

  task automatic test_reset_from_x();
    begin_test("power-down from unknown state");
    #1 pd = 1'b1;
    #5;
    check(!unknown({cosine, dut.ring.sel, dut.ring.slope}), "outputs unknown 5 ns into power-down");
    repeat (4) @(negedge clk);
    checking = 1'b1;
    check(dut.ring.sel === tap(MIDDLE) && dut.ring.slope === 1'b1 && cosine === 1'b0,
          $sformatf("power-down state sel=%h slope=%b cosine=%b", dut.ring.sel, dut.ring.slope, cosine));
    check(dut.ring.count === SETTLE - 1, $sformatf("count %0d in power-down", dut.ring.count));
    check(sine > CENTRE - 1.0e-3 && sine < CENTRE + 1.0e-3, $sformatf("sine %.4f V in power-down", sine));
    end_test();
  endtask

  task automatic test_power_down();
    int   edge_number;
    int   rise_edge;
    int   step_edge;
    logic in_reset;
    begin_test("pd holds the divider and resets the ring");
    power_down(4'd1, 4);
    power_up();
    arm_walk(first_step());
    run_clocks(STAGES + SETTLE + 10 * ratio(4'd1) + 1);
    check(position(dut.ring.sel) > MIDDLE + 8, "ring did not walk before power-down");
    stop_monitors();

    #(PERIOD * 0.37) pd = 1'b1;
    #5;
    check(dut.ring.sel === tap(MIDDLE) && dut.ring.slope === 1'b1 && cosine === 1'b0,
          "pd did not reset the ring within 5 ns");
    in_reset = 1'b1;
    for (int n = 0; n < 200; n++) begin
      @(negedge clk);
      if (n == 100) div = 4'd0;
      in_reset &= dut.ring.sel === tap(MIDDLE) && dut.ring.count === SETTLE - 1
                  && cosine === 1'b0 && sine > CENTRE - 1.0e-3 && sine < CENTRE + 1.0e-3;
    end
    check(in_reset, "token, count, cosine or sine moved while pd was high");

    @(negedge clk);
    #13 pd = 1'b0;
    rise_edge = -1;
    step_edge = -1;
    for (edge_number = 1; edge_number <= STAGES + SETTLE + 8 && step_edge < 0; edge_number++) begin
      @(posedge clk);
      #(PERIOD / 4);
      if (cosine === 1'b1 && rise_edge < 0) rise_edge = edge_number;
      if (dut.ring.sel !== tap(MIDDLE)) step_edge = edge_number;
    end
    $display("  cosine rose %0d clocks and the token stepped %0d clocks after pd fell",
             rise_edge, step_edge);
    check(rise_edge == STAGES, $sformatf("cosine rose at edge %0d", rise_edge));
    check(step_edge == STAGES + SETTLE, $sformatf("first step at edge %0d", step_edge));
    check(dut.ring.sel === tap(MIDDLE + 1), "first step did not go up to tap 17");
    end_test();
  endtask

  task automatic test_frequency(input logic [3:0] code);
    int      step_clocks;
    int      period_clocks;
    realtime span;
    realtime finish;
    real     lag;
    real     largest_lag;
    begin_test($sformatf("frequency at div %0d, fsel %0d", code, setting(code)));
    step_clocks   = ratio(code);
    period_clocks = STEPS * step_clocks;
    span          = period_clocks * PERIOD;
    window        = span * WINDOW / 360.0;
    step_time     = step_clocks * PERIOD;
    largest_lag   = 0.0;

    power_down(code, 4);
    clear_records();
    recording = 1'b1;
    power_up();
    arm_walk(first_step());

    // Two rises and the window after the second. The sine period is taken
    // between the minima, because the filter's start transient can still
    // move the flat top of the first maximum by several clocks.
    run_clocks(STAGES + SETTLE + 5 + (15 + STEPS / 2 + STEPS + 11) * step_clocks);
    finish    = $realtime;
    stop_monitors();

    check(clocks(release_rise - release_edge) == STAGES - 1,
          $sformatf("cosine rose %0d clocks after the first edge", clocks(release_rise - release_edge)));
    check(falls >= 2 && rises >= 2, $sformatf("%0d cosine falls and %0d rises", falls, rises));
    if (falls >= 2 && rises >= 2) begin
      check(clocks(fall_time[0] - first_step()) == 15 * step_clocks,
            $sformatf("first fall %0d clocks after the first step", clocks(fall_time[0] - first_step())));
      check(clocks(fall_time[1] - fall_time[0]) == period_clocks,
            $sformatf("cosine period %0d clocks", clocks(fall_time[1] - fall_time[0])));
      check(clocks(rise_time[1] - rise_time[0]) == period_clocks,
            $sformatf("cosine period %0d clocks between rises", clocks(rise_time[1] - rise_time[0])));
      check(clocks(trough_time[1] - trough_time[0]) == period_clocks,
            $sformatf("sine period %0d clocks", clocks(trough_time[1] - trough_time[0])));

      for (int i = 0; i < falls; i++)
        if (fall_time[i] + window < finish) begin
          lag = (peak_time[i] - fall_time[i]) / span * 360.0;
          if (lag > largest_lag) largest_lag = lag;
          check(lag > 0.0 && lag <= MAX_LAG, $sformatf("maximum %.1f deg after fall %0d", lag, i));
          check(peak[i] > CENTRE + 0.05 && peak[i] < CENTRE + 0.15,
                $sformatf("maximum %.4f V", peak[i]));
          check(fall_sel[i] === tap(TAPS - 1) && fall_dac[i] > dac_high - DAC_MATCH,
                $sformatf("fall %0d on tap %0d at %.4f V", i, position(fall_sel[i]), fall_dac[i]));
        end
      for (int i = 0; i < rises; i++)
        if (rise_time[i] + window < finish) begin
          lag = (trough_time[i] - rise_time[i]) / span * 360.0;
          if (lag > largest_lag) largest_lag = lag;
          check(lag > 0.0 && lag <= MAX_LAG, $sformatf("minimum %.1f deg after rise %0d", lag, i));
          check(trough[i] > CENTRE - 0.15 && trough[i] < CENTRE - 0.05,
                $sformatf("minimum %.4f V", trough[i]));
          check(rise_sel[i] === tap(0) && rise_dac[i] < dac_low + DAC_MATCH,
                $sformatf("rise %0d on tap %0d at %.4f V", i, position(rise_sel[i]), rise_dac[i]));
        end

      $display("  div %0d: %0d clocks per period, %.4f kHz, sine %0d clocks, extremes up to %.1f deg after the cosine",
               code, clocks(fall_time[1] - fall_time[0]), 5.0e3 / clocks(fall_time[1] - fall_time[0]),
               clocks(trough_time[1] - trough_time[0]), largest_lag);
    end
    end_test();
  endtask

  task automatic test_step_interval(input logic [3:0] code);
    int step_clocks;
    int steps_before;
    begin_test($sformatf("step interval at div %0d, fsel %0d", code, setting(code)));
    step_clocks = ratio(code);
    power_down(code, 4);
    power_up();
    steps_before = steps;
    arm_walk(first_step());
    run_clocks(STAGES + SETTLE + step_clocks + 2);
    stop_monitors();
    check(steps - steps_before == 2, $sformatf("%0d steps, expected 2", steps - steps_before));
    check(dut.ring.sel === tap(MIDDLE + 2) && cosine === 1'b1,
          $sformatf("token on tap %0d with cosine %b", position(dut.ring.sel), cosine));
    $display("  div %0d: %0d clocks per step, %.4f Hz", code, step_clocks, 5.0e6 / (STEPS * step_clocks));
    end_test();
  endtask

  // The ring is forced while the token walks up, between two steps
  task automatic test_recovery(input logic [32:0] bad, input string label,
                               input int lowest, input int highest);
    int steps_before;
    int step_clocks;
    begin_test($sformatf("recovery from %s", label));
    step_clocks = ratio(4'd2);
    power_down(4'd2, 4);
    power_up();
    arm_walk(first_step());
    run_clocks(STAGES + SETTLE + 5 * step_clocks + step_clocks / 2);
    stop_monitors();

    @(negedge clk);
    forced_sel = bad;
    force dut.ring.sel = forced_sel;
    @(negedge clk);
    release dut.ring.sel;
    @(negedge clk);
    check($onehot(dut.ring.sel) && dut.ring.sel_n === ~dut.ring.sel,
          $sformatf("sel=%h one clock after release", dut.ring.sel));
    check(position(dut.ring.sel) >= lowest && position(dut.ring.sel) <= highest,
          $sformatf("token on tap %0d, expected %0d to %0d", position(dut.ring.sel), lowest, highest));

    steps_before = steps;
    arm_walk(-1);
    run_clocks(4 * step_clocks - 2);
    stop_monitors();
    check(steps - steps_before == 4, $sformatf("%0d steps after recovery, expected 4", steps - steps_before));
    end_test();
  endtask

  task automatic test_clean_outputs();
    begin_test("no unknown output or NaN sine after power-down");
    check(unknown_errors == 0, $sformatf("%0d unknown outputs", unknown_errors));
    check(nan_errors == 0, $sformatf("%0d NaN samples", nan_errors));
    end_test();
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  // The model takes far more CPU per clock than the logic, so only the codes
  // up to LAST_PERIOD run whole periods by default. The others run one step
  // interval each, and +all_periods runs whole periods on every code.
  localparam int LAST_PERIOD = 6;

  bit all_periods;

  initial begin
    all_periods = $test$plusargs("all_periods");
    test_reset_from_x();
    test_power_down();

    for (int code = 0; code < 16; code++)
      if (code <= LAST_PERIOD || all_periods) test_frequency(4'(code));
      else                                    test_step_interval(4'(code));

    test_recovery('0,                  "empty ring",  MIDDLE, MIDDLE);
    test_recovery(tap(5) | tap(20),    "two tokens",  5,      6);
    test_recovery('1,                  "full ring",   0,      1);

    test_clean_outputs();

    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
