// First-order sigma-delta on the ring's divided clock, which dithers the integral code's fraction onto one unit.
module sigma_delta #(
  parameter int INTEGER_BITS  = 6,
  parameter int FRACTION_BITS = 12,
  parameter int SEGMENT_BITS  = 2
) (
  input  logic                                  clock,       // ring over 4
  input  logic                                  rst_n,
  input  logic [3:0]                            fine,        // ref_clk domain, held a reference period
  input  logic [(1<<INTEGER_BITS)-1:0]          units,       // thermometer code of the integer part
  input  logic [FRACTION_BITS-1:0]              fraction,
  input  logic                                  code_flag,   // toggles with every new code
  output logic [3:0]                            fine_bank,
  output logic [(1<<INTEGER_BITS)-1:0]          integ
);

  localparam int UNITS = 1 << INTEGER_BITS;

  // CODE CROSSING
  // The codes and their flag change together on the falling edge of ref_clk. The flag passes two
  // flops and the codes are taken on the edge after them, two to three dither periods later, while
  // they still hold. The step of the incoming fraction is taken one edge earlier, a dither period
  // or more after it changed. That needs a dither clock above 0.75 GHz (ring above 3 GHz) wherever
  // the codes move; the coarse search, which visits slower bands, holds them at fine 8 and code 32.
  logic flag_meta, flag_sync, flag_seen, load;

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) begin
      flag_meta <= 1'b0;
      flag_sync <= 1'b0;
      flag_seen <= 1'b0;
    end else begin
      flag_meta <= code_flag;
      flag_sync <= flag_meta;
      flag_seen <= flag_sync;
    end

  assign load = flag_sync != flag_seen;

  // DITHER
  // The residue is added in segments of SEGMENT_BITS, and each segment's carry enters the next
  // segment on the following dither edge, so no carry chain is longer than a segment. Every carry
  // is still counted once, which keeps the mean exact, but a unit can come up to five dither
  // periods late, after a load has moved the integer part.
  // Both possible next states are kept one edge ahead: held steps with the held fraction and
  // loaded with the incoming one. The carry that picks n or n + 1 units then comes from a flop,
  // and a load applies the new fraction on the edge that takes its codes. loaded samples the
  // incoming fraction on every edge but is taken only on a load.
  localparam int SEGMENTS = FRACTION_BITS / SEGMENT_BITS;
  localparam int STATE    = SEGMENTS + FRACTION_BITS;   // segment carries over the residue

  // One step of every segment
  function automatic logic [STATE-1:0] advance(input logic [STATE-1:0] state, input logic [FRACTION_BITS-1:0] addend);
    logic [SEGMENTS-1:0] carry_in;
    logic [SEGMENT_BITS:0] sum;
    carry_in = {state[FRACTION_BITS +: SEGMENTS-1], 1'b0};
    for (int j = 0; j < SEGMENTS; j++) begin
      sum = {1'b0, state[j*SEGMENT_BITS +: SEGMENT_BITS]} + {1'b0, addend[j*SEGMENT_BITS +: SEGMENT_BITS]}
            + (SEGMENT_BITS+1)'(carry_in[j]);
      advance[j*SEGMENT_BITS +: SEGMENT_BITS] = sum[SEGMENT_BITS-1:0];
      advance[FRACTION_BITS + j] = sum[SEGMENT_BITS];
    end
  endfunction

  logic [FRACTION_BITS-1:0] fraction_held;
  logic [STATE-1:0] held, loaded, held_step, loaded_step, fresh_step;
  logic [UNITS-1:0] units_held, low, high;
  logic carry;

  // The bank flops hold their codes inverted. The kit's flops give only an inverted output, so a
  // flop that holds the code itself needs an inverter before the port; holding the inverse puts that
  // inverter on the flop's input, off the half-period path to the banks.
  logic [3:0]       fine_bank_n;
  logic [UNITS-1:0] integ_n;
  assign fine_bank = ~fine_bank_n;
  assign integ     = ~integ_n;

  assign held_step   = advance(held, fraction_held);   // next held without a load
  assign loaded_step = advance(loaded, fraction);       // next held after a load
  assign fresh_step  = advance(held, fraction);         // next loaded

  assign carry = load ? loaded[STATE-1] : held[STATE-1];
  assign low   = load ? units : units_held;

  // n + 1 units is n shifted up by one, and at n = 63 it turns all 64 on
  assign high = {low[UNITS-2:0], 1'b1};

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) begin
      fraction_held <= '0;
      units_held    <= {{(UNITS/2){1'b0}}, {(UNITS/2){1'b1}}};
      held          <= '0;
      loaded        <= '0;
      fine_bank_n   <= ~4'd8;
      integ_n       <= ~{{(UNITS/2){1'b0}}, {(UNITS/2){1'b1}}};
    end else begin
      if (load) begin
        fraction_held <= fraction;
        units_held    <= units;
        fine_bank_n   <= ~fine;
        held          <= loaded_step;
      end else
        held          <= held_step;
      loaded        <= fresh_step;
      integ_n       <= ~(carry ? high : low);
    end

endmodule
