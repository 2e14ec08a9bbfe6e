// First-order sigma-delta that turns the accumulator fraction into a one-unit dither.
module sigma_delta #(
  parameter int BITS = 12
) (
  input  logic            clock,
  input  logic            rst_n,
  input  logic [BITS-1:0] fraction,
  output logic            carry      // add one unit in the coming cycle
);

  logic [BITS-1:0] residue, residue_next;

  assign {carry, residue_next} = {1'b0, residue} + {1'b0, fraction};

  always_ff @(negedge clock or negedge rst_n)
    if (!rst_n)
      residue <= '0;
    else
      residue <= residue_next;

endmodule
