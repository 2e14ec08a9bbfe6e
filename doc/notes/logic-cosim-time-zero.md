# Co-simulation: codes at the operating point

d_cosim sets every output to 0 when it starts, and the Verilog simulation only runs from the first time step. In a short test deck the code nets were 0 V at the operating point although the preset was loaded at time 0, and they crossed mid-level about 11 ps into the run (the d_cosim delay plus half the 20 ps edge). In the loop deck the ring would start on the wrong codes and switch a few picoseconds later.

Fix: the harness sends every output bit XOR its preset level, and bench/cosim.py writes the bits whose preset is 1 as inverted nets (`~name`) on the d_cosim instance. The starting 0 then appears as the preset level on every analog net from the operating point, and a bit only moves when the logic changes its code. The harness reads the expected levels as plusargs and stops the run with an error if its outputs at time 0 differ from them. The co-simulation test reads every code net 1 ps into the run and checks it against the preset.
