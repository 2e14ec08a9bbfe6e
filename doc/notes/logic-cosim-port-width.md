# Co-simulation: Icarus ports wider than 32 bits

Before the harness was written we tried a 40-bit output port in a short ngspice deck. Every bit stayed at 0 and no message was printed, while the same deck with a 32-bit port worked.

Cause: the Icarus shim behind d_cosim (ivlng) keeps each port's value in one 32-bit word, so a wider port never reaches the d_cosim outputs.

Fix: the harness has one input vector (ref_clk, bb_late, fdiv) and four output ports of at most 32 bits each (integ_high, integ_low, codes, accumulator). Icarus keeps the declared port order and bit order, so nothing is reordered. d_cosim lists every port most significant bit first, in declaration order, and bench/cosim.py follows that order. Its tests check every code field with a value whose bits are not symmetric.
