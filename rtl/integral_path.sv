// Integral accumulator, sigma-delta dither and band stepping for the switched-varactor banks.
module integral_path #(
  parameter int INTEGER_BITS       = 6,
  parameter int FRACTION_BITS      = 12,
  parameter int STEP_FRACTION_BITS = 10
) (
  input  logic                                  ref_clk,
  input  logic                                  dither_clk,          // ring over 4, for the sigma-delta
  input  logic                                  rst_n,

  input  logic                                  track,               // accumulate one decision a cycle
  input  logic                                  hold_band,           // pin at the rails instead of stepping fine
  input  logic                                  bb_late,
  input  logic [3:0]                            ki_shift,            // KI = 2^-ki_shift codes a decision
  input  logic [15:0]                           step_up,             // codes from fine to fine + 1, 6.10
  input  logic [15:0]                           step_down,           // codes from fine - 1 to fine, 6.10

  input  logic                                  load_fine,
  input  logic [3:0]                            load_fine_value,
  input  logic                                  load_accumulator,
  input  logic [INTEGER_BITS+FRACTION_BITS-1:0] load_accumulator_value,

  output logic [3:0]                            fine,
  output logic [INTEGER_BITS+FRACTION_BITS-1:0] accumulator,
  output logic [3:0]                            fine_bank,           // fine and integ on the dither clock
  output logic [(1<<INTEGER_BITS)-1:0]          integ,
  output logic                                  pinned,              // at a rail with no fine band left
  output logic                                  stepped_up,          // fine went up at the last edge
  output logic                                  stepped_down
);

  localparam int WIDTH = INTEGER_BITS + FRACTION_BITS;
  localparam int WIDE  = WIDTH + 2;
  localparam int UNITS = 1 << INTEGER_BITS;

  localparam logic signed [WIDE-1:0] TOP = WIDE'((1 << WIDTH) - 1);
  localparam logic [3:0] FINE_TOP = 4'd15;

  // SIGN CONVENTION
  // A late divided clock asks for a faster ring. Integral and fine units both add
  // capacitance, so every code moves down on bb_late and up otherwise.
  logic raise;
  assign raise = !bb_late;

  // DECISION
  // bb_late settles about a nanosecond before the falling edge, too late to ripple through the
  // accumulator and the band step. Both outcomes are worked out from the registered
  // state (outcome[1] raises, outcome[0] lowers), and raise only picks one of them.
  logic [3:0] shift;
  logic signed [WIDE-1:0] gain, up, down;

  assign shift = (32'(ki_shift) > FRACTION_BITS) ? 4'(FRACTION_BITS) : ki_shift;
  assign gain  = WIDE'(1) <<< (4'(FRACTION_BITS) - shift);
  assign up    = WIDE'({step_up, {(FRACTION_BITS - STEP_FRACTION_BITS){1'b0}}});
  assign down  = WIDE'({step_down, {(FRACTION_BITS - STEP_FRACTION_BITS){1'b0}}});

  function automatic logic [WIDTH-1:0] clamp(input logic signed [WIDE-1:0] value);
    if (value < 0)
      return '0;
    else if (value > TOP)
      return WIDTH'(TOP);
    else
      return WIDTH'(value);
  endfunction

  for (genvar d = 0; d < 2; d++) begin : outcome
    logic signed [WIDE-1:0] sum;
    logic over, under;
    logic [3:0] fine_next;
    logic [WIDTH-1:0] accumulator_next;
    logic pinned_next, up_next, down_next;

    assign sum   = $signed({2'b00, accumulator}) + ((d == 1) ? gain : -gain);
    assign over  = sum > TOP;
    assign under = sum < 0;

    // OVERFLOW AND PRELOAD
    // A fine step is always taken together with the stored step of its carry, in the same
    // cycle, so that the ring frequency stays within what the proportional path can hold.
    always_comb begin
      fine_next        = fine;
      accumulator_next = accumulator;
      pinned_next      = 1'b0;
      up_next          = 1'b0;
      down_next        = 1'b0;
      if (load_fine || load_accumulator) begin
        if (load_fine)
          fine_next = load_fine_value;
        if (load_accumulator)
          accumulator_next = load_accumulator_value;
      end else if (track) begin
        if (over && fine != FINE_TOP && !hold_band) begin
          fine_next        = fine + 4'd1;
          accumulator_next = clamp(sum - up);
          up_next          = 1'b1;
        end else if (under && fine != 4'd0 && !hold_band) begin
          fine_next        = fine - 4'd1;
          accumulator_next = clamp(sum + down);
          down_next        = 1'b1;
        end else begin
          accumulator_next = clamp(sum);
          pinned_next      = over || under;
        end
      end
    end
  end

  // REGISTERS
  // The fine code and the accumulator change on the falling edge of ref_clk, half a period away
  // from the PFD and BBPD compare instant. bb_late has been valid for a nanosecond by then.
  // The thermometer code of the integer part is decoded here, on the same edge, so the dither
  // clock only has to pick between n and n + 1 units.
  logic code_flag;
  logic [WIDTH-1:0] accumulator_next;
  logic [UNITS-1:0] units;

  assign accumulator_next = raise ? outcome[1].accumulator_next : outcome[0].accumulator_next;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      fine         <= 4'd8;
      accumulator  <= WIDTH'(UNITS / 2) << FRACTION_BITS;
      units        <= {{(UNITS/2){1'b0}}, {(UNITS/2){1'b1}}};
      code_flag    <= 1'b0;
      pinned       <= 1'b0;
      stepped_up   <= 1'b0;
      stepped_down <= 1'b0;
    end else begin
      fine         <= raise ? outcome[1].fine_next : outcome[0].fine_next;
      accumulator  <= accumulator_next;
      for (int i = 0; i < UNITS; i++)
        units[i] <= (i < 32'(accumulator_next[WIDTH-1:FRACTION_BITS]));
      code_flag    <= !code_flag;
      pinned       <= raise ? outcome[1].pinned_next : outcome[0].pinned_next;
      stepped_up   <= raise ? outcome[1].up_next : outcome[0].up_next;
      stepped_down <= raise ? outcome[1].down_next : outcome[0].down_next;
    end

  // SIGMA-DELTA
  // The banks follow the fine code and the accumulator two to three dither periods after each
  // falling edge of ref_clk, and hold while the dividers, and so the dither clock, are held.
  sigma_delta #(.INTEGER_BITS(INTEGER_BITS), .FRACTION_BITS(FRACTION_BITS)) dither (
    .clock     (dither_clk),
    .rst_n     (rst_n),
    .fine      (fine),
    .units     (units),
    .fraction  (accumulator[FRACTION_BITS-1:0]),
    .code_flag (code_flag),
    .fine_bank (fine_bank),
    .integ     (integ)
  );

endmodule
