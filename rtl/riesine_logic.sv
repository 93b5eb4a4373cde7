// ==============================================================================
// riesine_logic.sv  Clock divider and one-hot tap ring
// ==============================================================================

module riesine_logic (
  input  logic        clk,
  input  logic        rst,
  input  logic [3:0]  div,
  output logic [32:0] sel,
  output logic [32:0] sel_n,
  output logic        slope
);

  localparam int TAPS   = 33;
  localparam int MIDDLE = 16;
  localparam int WIDTH  = 14;
  localparam int SETTLE = 64;

  // ----------------------------------------------------------------------------
  // div synchroniser
  // ----------------------------------------------------------------------------

  logic [3:0] div_meta;
  logic [3:0] div_sync;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      div_meta <= '0;
      div_sync <= '0;
    end else begin
      div_meta <= div;
      div_sync <= div_meta;
    end

  // ----------------------------------------------------------------------------
  // Step divider
  // ----------------------------------------------------------------------------

  // The counter runs down and reloads M - 1 at zero. The reload is the only
  // point where div_sync is read, so a ratio change never splits a step. Reset
  // loads SETTLE - 1, which makes the first step wait 64 clocks.
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] reload;
  logic             step;

  always_comb
    for (int i = 0; i < WIDTH; i++)
      reload[i] = (div_sync >= 4'(i));

  assign step = (count == '0);

  always_ff @(posedge clk or posedge rst)
    if (rst)
      count <= WIDTH'(SETTLE - 1);
    else if (step)
      count <= reload;
    else
      count <= count - 1'b1;

  // ----------------------------------------------------------------------------
  // Token ring
  // ----------------------------------------------------------------------------

  // Only the lowest token survives, and an empty ring gets a token on the
  // middle tap. Both repairs act on every clock, not only on steps.
  logic [TAPS:0]   below;
  logic [TAPS-1:0] lowest;
  logic [TAPS-1:0] moved;
  logic [TAPS-1:0] next;
  logic            empty;

  always_comb begin
    below[0] = 1'b0;
    for (int k = 0; k < TAPS; k++) begin
      lowest[k]  = sel[k] & ~below[k];
      below[k+1] = below[k] | sel[k];
    end
  end

  assign empty = ~below[TAPS];

  assign moved = !step ? lowest
               : slope ? {lowest[TAPS-2:0], 1'b0}
               :         {1'b0, lowest[TAPS-1:1]};

  assign next = moved | (TAPS'(empty) << MIDDLE);

  always_ff @(posedge clk or posedge rst)
    if (rst)
      sel <= TAPS'(1) << MIDDLE;
    else
      sel <= next;

  assign sel_n = ~sel;

  // ----------------------------------------------------------------------------
  // Slope
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or posedge rst)
    if (rst)
      slope <= 1'b1;
    else if (step && slope && lowest[TAPS-2])
      slope <= 1'b0;
    else if (step && !slope && lowest[1])
      slope <= 1'b1;

endmodule
