# Loop model: the logic skipped its reset, and the model read its codes before it

## Cause

The first cold start in the model ended in cal_fail with the gain trim failing, and the trace showed trim code 0 from the first record on, where the logic resets icp to 8. The top held rst_n low from time 0 and released it after 2 ns. The logic's flops reset on a falling edge of rst_n or act on a falling edge of ref_clk, and Verilator starts rst_n at 0 without an edge. The first falling edge of ref_clk came at 3 ns, after the release, so no flop was ever reset and every register started at zero.

A step run then stopped at time 0 on the model's own assertion that the next divider edge did not converge. The model read the logic's outputs at time 0, before any reset, saw div_rst low, took that as a release of the dividers and searched for the first fdiv edge with no band loaded.

## Fix

- The top releases rst_n after two falling edges of ref_clk, so the reset acts on every flop.
- The model reads its inputs first after its first falling edge of ref_clk, once the logic is in reset, and a ring frequency that is not positive is a fatal error of its own.

The cold start at tt then locked in 32.95 us with trim 6 (test inputs, `python3 -m model.run cold`).
