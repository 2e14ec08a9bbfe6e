// Bend of a stored band step s, (rho - 1) x codes with rho = 1 + 2 s unit_count / 64512, two cycles after its operands.
module step_bend (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [15:0] step,          // s, 6.10
  input  logic [16:0] codes,         // 6.10
  input  logic [11:0] unit_count,
  input  logic        tag,
  output logic [15:0] step_out,      // step and tag two cycles later, beside their product
  output logic        tag_out,
  output logic [15:0] bend           // 2 s codes unit_count / 64512, 6.10, rounded
);

  // 2 / (1024 x 64512) is (64 / 63) / 2^25. The 64/63 is taken as 1 + 2^-6 + 2^-12 on the first
  // product, which is rounded to drop 8 bits, and the second product is rounded to drop 17.
  logic [27:0] slope_full;
  logic [28:0] slope_scaled;
  logic [20:0] slope;
  logic [37:0] product;
  logic [21:0] rounded;
  logic [16:0] codes_held;
  logic [15:0] step_held;
  logic        tag_held;

  assign slope_full   = 28'(step) * 28'(unit_count);
  assign slope_scaled = {1'b0, slope_full} + 29'(slope_full >> 6) + 29'(slope_full >> 12);
  assign product      = 38'(slope) * 38'(codes_held);
  assign rounded      = 22'((39'(product) + 39'd65536) >> 17);

  // STAGES
  // The tags reset high, so that the product of the reset operands is never taken as a result.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      slope      <= '0;
      codes_held <= '0;
      step_held  <= '0;
      tag_held   <= 1'b1;
      bend       <= '0;
      step_out   <= '0;
      tag_out    <= 1'b1;
    end else begin
      slope      <= 21'((slope_scaled + 29'd128) >> 8);
      codes_held <= codes;
      step_held  <= step;
      tag_held   <= tag;
      bend       <= (rounded > 22'hffff) ? 16'hffff : 16'(rounded);
      step_out   <= step_held;
      tag_out    <= tag_held;
    end

endmodule
