# Logic: stale values through functions in continuous assignments

In the first run of the anktune_ctrl unit bench (Icarus), an underflow after the step register was written to 20.5 codes preloaded 24.0, the reset value. Reads of the status register also returned stale values, so every check after a state change failed.

Cause: the carry step and the register read were functions called from continuous assignments, and the functions read module variables that were not their arguments. Icarus evaluates such an assignment only when an argument changes. Verilator and Yosys do not behave this way, so lint and synthesis showed nothing.

Fix: the carry steps are explicit multiplexers on continuous assignments, and the read multiplexer is an always_comb case on whole signals. The part selects are wires outside it, because Icarus prints a "sorry" line for a constant part select inside always_comb, and the co-simulation build treats any iverilog output as a failure.
