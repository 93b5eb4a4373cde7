// ==============================================================================
// riesine_model.sv  Real-number model of the Riesine sine stimulus
// ==============================================================================

module riesine_model #(
  parameter string PARAMETERS = ""
) (
  input  logic       clk,
  input  logic       pd,
  input  logic [3:0] div,
  input  logic [1:0] fsel,
  output real        sine,
  output logic       cosine
);

  timeunit 1ns;
  timeprecision 1ps;

  localparam int    TAPS      = 33;
  localparam int    UNITS     = 1000;
  localparam int    SUBSTEPS  = 8;
  localparam int    MAX_TABLE = 64;
  localparam real   CLOCK     = 200e-9;
  localparam real   PI        = 3.14159265358979;
  localparam real   MIDLINE   = 0.9;

  // ----------------------------------------------------------------------------
  // Parameters, designed values until a parameter file is read
  // ----------------------------------------------------------------------------
  real tap_v [TAPS];
  real tap_r [TAPS];
  real dac_c;
  real filter_w0 [4];
  real filter_q [4];
  real filter_floor [4];
  real filter_gain;
  real filter_offset;
  real ota_vd  [MAX_TABLE];
  real ota_vcm [MAX_TABLE];
  real ota_g   [MAX_TABLE * MAX_TABLE];
  int  ota_vd_count;
  int  ota_vcm_count;
  real buffer_in  [MAX_TABLE];
  real buffer_out [MAX_TABLE];
  int  buffer_count;
  real buffer_pole;
  real hold_time [4];
  real buffer_delay;

  initial begin
    for (int k = 0; k < TAPS; k++) begin
      tap_v[k] = 0.8 + 0.2 * $floor(0.5 * UNITS * (1.0 - $cos(PI * k / (TAPS - 1))) + 0.5) / UNITS;
      tap_r[k] = 70e3;
    end
    dac_c = 2.5e-12;
    filter_w0[0] = 2.0 * PI * 200.0;
    filter_w0[1] = 2.0 * PI * 2e3;
    filter_w0[2] = 2.0 * PI * 20e3;
    filter_w0[3] = 2.0 * PI * 200e3;
    for (int i = 0; i < 4; i++) begin
      filter_q[i]     = 1.0 / $sqrt(2.0);
      filter_floor[i] = 0.0;
    end
    filter_gain   = 1.0;
    filter_offset = 0.0;
    ota_vd_count  = 2;
    ota_vcm_count = 2;
    ota_vd[0]  = 0.0;
    ota_vd[1]  = 0.1;
    ota_vcm[0] = 0.8;
    ota_vcm[1] = 1.0;
    for (int i = 0; i < 4; i++)
      ota_g[i] = 1.0;
    buffer_count  = 2;
    buffer_in[0]  = 0.0;
    buffer_in[1]  = 1.8;
    buffer_out[0] = 0.0;
    buffer_out[1] = 1.8;
    buffer_pole   = 2.0 * PI * 1e6;
    hold_time[0]  = 1611e-6;
    hold_time[1]  = 265e-6;
    hold_time[2]  = 18e-6;
    hold_time[3]  = 9.1e-6;
    buffer_delay  = 3e-6;
    read_parameters();
  end

  // A parameter file holds lines of "name count value ...". The plusarg
  // +riesine_parameters=FILE overrides the module parameter.
  task automatic read_parameters();
    string       path;
    int          fd;
    int          count;
    int          code;
    reg [8*32-1:0] name;
    real         values [MAX_TABLE * MAX_TABLE];

    path = PARAMETERS;
    void'($value$plusargs("riesine_parameters=%s", path));
    if (path == "")
      return;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "riesine_model: cannot open %s", path);

    while (1) begin
      code = $fscanf(fd, "%s %d", name, count);
      if (code <= 0)
        break;
      if (code != 2 || count < 1 || count > MAX_TABLE * MAX_TABLE)
        $fatal(1, "riesine_model: bad line for %0s in %s", name, path);
      for (int i = 0; i < count; i++)
        if ($fscanf(fd, "%f", values[i]) != 1)
          $fatal(1, "riesine_model: %0s in %s holds fewer than %0d values", name, path, count);

      case (name)
        "tap_v":         begin check_count(name, count, TAPS); for (int i = 0; i < TAPS; i++) tap_v[i] = values[i]; end
        "tap_r":         begin check_count(name, count, TAPS); for (int i = 0; i < TAPS; i++) tap_r[i] = values[i]; end
        "dac_c":         begin check_count(name, count, 1); dac_c = values[0]; end
        "filter_w0":     begin check_count(name, count, 4); for (int i = 0; i < 4; i++) filter_w0[i] = values[i]; end
        "filter_q":      begin check_count(name, count, 4); for (int i = 0; i < 4; i++) filter_q[i] = values[i]; end
        "filter_floor":  begin check_count(name, count, 4); for (int i = 0; i < 4; i++) filter_floor[i] = values[i]; end
        "filter_gain":   begin check_count(name, count, 1); filter_gain = values[0]; end
        "filter_offset": begin check_count(name, count, 1); filter_offset = values[0]; end
        "ota_vd":        begin ota_vd_count = count; for (int i = 0; i < count; i++) ota_vd[i] = values[i]; end
        "ota_vcm":       begin ota_vcm_count = count; for (int i = 0; i < count; i++) ota_vcm[i] = values[i]; end
        "ota_g":         begin
                           check_count(name, count, ota_vd_count * ota_vcm_count);
                           for (int i = 0; i < count; i++) ota_g[i] = values[i];
                         end
        "buffer_in":     begin buffer_count = count; for (int i = 0; i < count; i++) buffer_in[i] = values[i]; end
        "buffer_out":    begin
                           check_count(name, count, buffer_count);
                           for (int i = 0; i < count; i++) buffer_out[i] = values[i];
                         end
        "buffer_pole":   begin check_count(name, count, 1); buffer_pole = values[0]; end
        "hold_time":     begin check_count(name, count, 4); for (int i = 0; i < 4; i++) hold_time[i] = values[i]; end
        "buffer_delay":  begin check_count(name, count, 1); buffer_delay = values[0]; end
        default:         $fatal(1, "riesine_model: unknown parameter %0s in %s", name, path);
      endcase
    end
    $fclose(fd);
  endtask

  task automatic check_count(input reg [8*32-1:0] name, input int count, input int wanted);
    if (count != wanted)
      $fatal(1, "riesine_model: %0s holds %0d values, not %0d", name, count, wanted);
  endtask

  // ----------------------------------------------------------------------------
  // Release synchroniser and logic
  // ----------------------------------------------------------------------------
  logic [2:0]  sync;
  logic        hold;
  logic [32:0] sel;
  logic [32:0] sel_n;
  logic        slope;

  always_ff @(posedge clk or posedge pd)
    if (pd)
      sync <= 3'b111;
    else
      sync <= {sync[1:0], 1'b0};

  assign hold   = sync[2];
  assign cosine = slope & ~hold;

  riesine_logic ring (
    .clk   (clk),
    .rst   (hold),
    .div   (div),
    .sel   (sel),
    .sel_n (sel_n),
    .slope (slope)
  );

  // fsel is taken only in power-down
  logic [1:0] setting;

  always_latch
    if (pd)
      setting = fsel;

  // ----------------------------------------------------------------------------
  // Interpolation
  // ----------------------------------------------------------------------------
  function automatic real between(input real x, input real x0, input real x1,
                                  input real y0, input real y1);
    return (x1 == x0) ? y0 : y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  // Lower index of the grid interval that holds x, for a clamped x
  function automatic int vd_index(input real x);
    int i;
    for (i = 0; i < ota_vd_count - 2; i++)
      if (x < ota_vd[i + 1])
        break;
    return i;
  endfunction

  function automatic int vcm_index(input real x);
    int i;
    for (i = 0; i < ota_vcm_count - 2; i++)
      if (x < ota_vcm[i + 1])
        break;
    return i;
  endfunction

  function automatic int buffer_index(input real x);
    int i;
    for (i = 0; i < buffer_count - 2; i++)
      if (x < buffer_in[i + 1])
        break;
    return i;
  endfunction

  // Large-signal gm against differential input and common mode, 1 at the
  // point where the AC fit was made
  function automatic real ota_gain(input real vd, input real vcm);
    int  i;
    int  j;
    real d;
    real c;
    real low;
    real high;

    d = (vd < 0.0) ? -vd : vd;
    d = (d > ota_vd[ota_vd_count - 1]) ? ota_vd[ota_vd_count - 1] : d;
    c = (vcm < ota_vcm[0]) ? ota_vcm[0] : vcm;
    c = (c > ota_vcm[ota_vcm_count - 1]) ? ota_vcm[ota_vcm_count - 1] : c;
    i = vd_index(d);
    j = vcm_index(c);
    low  = between(d, ota_vd[i], ota_vd[i + 1],
                   ota_g[j * ota_vd_count + i], ota_g[j * ota_vd_count + i + 1]);
    high = between(d, ota_vd[i], ota_vd[i + 1],
                   ota_g[(j + 1) * ota_vd_count + i], ota_g[(j + 1) * ota_vd_count + i + 1]);
    return between(c, ota_vcm[j], ota_vcm[j + 1], low, high);
  endfunction

  function automatic real buffer_curve(input real vin);
    int  i;
    real x;

    x = (vin < buffer_in[0]) ? buffer_in[0] : vin;
    x = (x > buffer_in[buffer_count - 1]) ? buffer_in[buffer_count - 1] : x;
    i = buffer_index(x);
    return between(x, buffer_in[i], buffer_in[i + 1], buffer_out[i], buffer_out[i + 1]);
  endfunction

  // ----------------------------------------------------------------------------
  // Analog state
  // ----------------------------------------------------------------------------
  real dac;
  real node1;
  real filtered;
  real biquad_out;
  real output_stage;
  real released_at;
  real last_edge;
  bit  running;
  bit  filter_free;
  bit  buffer_on;

  function automatic int selected_tap();
    for (int k = 0; k < TAPS; k++)
      if (sel[k])
        return k;
    return -1;
  endfunction

  // One sub-step h of the dac RC, the biquad and the buffer. The dac relaxes
  // exactly to its tap; the biquad then takes the dac's mean over the step as a
  // held input and advances by the matrix exponential of
  //   node1'    = a (u - filtered)
  //   filtered' = b (node1 - filtered)
  // with a = w0 Q g1 and b = w0 / Q g2, gm taken at the start of the step.
  // The capacitor resistors give the response a floor at the staircase
  // images, which the output takes as a share of the input.
  task automatic advance(input real h, input int tap);
    real target;
    real tau;
    real decay;
    real u;
    real a;
    real b;
    real sigma;
    real disc;
    real w;
    real c;
    real s;
    real scale;
    real y1;
    real y2;
    real n1;
    real n2;
    real drive;

    target = tap_v[tap];
    tau    = tap_r[tap] * dac_c;
    decay  = $exp(-h / tau);
    u      = target + (dac - target) * tau / h * (1.0 - decay);
    dac    = target + (dac - target) * decay;

    drive = MIDLINE + filter_gain * (u - MIDLINE) + filter_offset;
    if (!filter_free) begin
      node1    = dac;
      filtered = dac;
    end else begin
      a = filter_w0[setting] * filter_q[setting] * ota_gain(u - filtered, 0.5 * (u + filtered));
      b = filter_w0[setting] / filter_q[setting] * ota_gain(node1 - filtered, 0.5 * (node1 + filtered));

      sigma = -0.5 * b;
      disc  = a * b - sigma * sigma;
      y1    = node1 - drive;
      y2    = filtered - drive;
      if (disc > 1e-12 * a * b) begin
        w = $sqrt(disc);
        c = $cos(w * h);
        s = $sin(w * h) / w;
      end else if (disc < -1e-12 * a * b) begin
        w = $sqrt(-disc);
        c = 0.5 * ($exp(w * h) + $exp(-w * h));
        s = 0.5 * ($exp(w * h) - $exp(-w * h)) / w;
      end else begin
        c = 1.0;
        s = h;
      end
      scale = $exp(sigma * h);
      n1 = scale * (c * y1 + s * (-sigma * y1 - a * y2));
      n2 = scale * (c * y2 + s * (b * y1 + (-b - sigma) * y2));
      node1    = drive + n1;
      filtered = drive + n2;
    end

    biquad_out = filtered + filter_floor[setting] * (drive - filtered);
    if (buffer_on)
      output_stage = buffer_curve(biquad_out)
                   + (output_stage - buffer_curve(biquad_out)) * $exp(-h * buffer_pole);
  endtask

  // ----------------------------------------------------------------------------
  // Clock by clock
  // ----------------------------------------------------------------------------
  initial begin
    dac          = MIDLINE;
    node1        = MIDLINE;
    filtered     = MIDLINE;
    output_stage = MIDLINE;
    running      = 0;
    filter_free  = 0;
    buffer_on    = 0;
    released_at  = 0.0;
    sine         = MIDLINE;
  end

  always @(posedge clk or posedge pd) begin
    int  tap;
    real now;
    real period;

    now = $realtime * 1e-9;
    if (pd) begin
      running     = 0;
      filter_free = 0;
      buffer_on   = 0;
      sine        = MIDLINE;
    end else begin
      if (!running) begin
        running     = 1;
        released_at = now;
        last_edge   = now - CLOCK;
      end
      period    = now - last_edge;
      last_edge = now;
      tap = selected_tap();
      if (tap < 0 || hold)
        tap = (TAPS - 1) / 2;
      for (int step = 0; step < SUBSTEPS; step++) begin
        advance(period / SUBSTEPS, tap);
      end
      if (!filter_free && now - released_at >= hold_time[setting])
        filter_free = 1;
      if (!buffer_on && filter_free
          && now - released_at >= hold_time[setting] + buffer_delay) begin
        buffer_on    = 1;
        output_stage = MIDLINE;
      end
      sine = buffer_on ? output_stage : MIDLINE;
    end
  end

endmodule
