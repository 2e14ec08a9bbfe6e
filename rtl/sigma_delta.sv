// First-order sigma-delta on the ring's divided clock, which dithers the integral code's fraction onto one unit.
module sigma_delta #(
  parameter int INTEGER_BITS  = 6,
  parameter int FRACTION_BITS = 12
) (
  input  logic                                  clock,       // ring over 4
  input  logic                                  rst_n,
  input  logic [3:0]                            fine,        // ref_clk domain, held a reference period
  input  logic [INTEGER_BITS+FRACTION_BITS-1:0] code,
  input  logic                                  code_flag,   // toggles with every new code
  output logic [3:0]                            fine_bank,
  output logic [(1<<INTEGER_BITS)-1:0]          integ
);

  localparam int WIDTH = INTEGER_BITS + FRACTION_BITS;
  localparam int UNITS = 1 << INTEGER_BITS;

  // CODE CROSSING
  // The codes and their flag change together on the falling edge of ref_clk. The flag passes two
  // flops and the codes are taken on the edge after them, two to three dither periods later, while
  // they still hold. That needs a dither clock above 0.75 GHz (ring above 3 GHz) wherever the
  // codes move; the coarse search, which visits slower bands, holds them at fine 8 and code 32.
  logic flag_meta, flag_sync, flag_seen, load;
  logic [WIDTH-1:0] held, taken;
  logic [3:0] fine_held, fine_taken;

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

  assign load       = flag_sync != flag_seen;
  assign taken      = load ? code : held;
  assign fine_taken = load ? fine : fine_held;

  // DITHER
  // The fine code, the integer part and the dithered unit switch on the same edge, so that a band
  // step meets its preload, and a carry into the integer part the new fraction, at once.
  logic [FRACTION_BITS-1:0] residue, residue_next;
  logic carry;
  logic [INTEGER_BITS:0] units;

  assign {carry, residue_next} = {1'b0, residue} + {1'b0, taken[FRACTION_BITS-1:0]};
  assign units = {1'b0, taken[WIDTH-1:FRACTION_BITS]} + {{INTEGER_BITS{1'b0}}, carry};

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) begin
      held      <= WIDTH'(UNITS / 2) << FRACTION_BITS;
      fine_held <= 4'd8;
      residue   <= '0;
      fine_bank <= 4'd8;
      integ     <= {{(UNITS/2){1'b0}}, {(UNITS/2){1'b1}}};
    end else begin
      held      <= taken;
      fine_held <= fine_taken;
      residue   <= residue_next;
      fine_bank <= fine_taken;
      for (int i = 0; i < UNITS; i++)
        integ[i] <= (i < 32'(units));
    end

endmodule
