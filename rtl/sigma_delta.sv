// First-order sigma-delta that turns the accumulator fraction into a one-unit dither.
module sigma_delta #(
  parameter int BITS = 12
) (
  input  logic                 clock,
  input  logic                 rst_n,
  input  logic [1:0][BITS-1:0] fraction,   // two candidate fractions for the coming cycle
  input  logic                 pick,       // the candidate that the cycle takes
  output logic [1:0]           carry       // add one unit in the coming cycle, for each candidate
);

  // The carry of both candidates is ready before pick, which selects only the residue kept
  logic [BITS-1:0] residue;
  logic [1:0][BITS-1:0] residue_next;

  for (genvar d = 0; d < 2; d++) begin : candidate
    assign {carry[d], residue_next[d]} = {1'b0, residue} + {1'b0, fraction[d]};
  end

  always_ff @(negedge clock or negedge rst_n)
    if (!rst_n)
      residue <= '0;
    else
      residue <= residue_next[pick];

endmodule
