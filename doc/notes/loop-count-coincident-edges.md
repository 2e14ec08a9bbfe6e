# Loop bench: counts where fdiv meets clk_out

With every wire load doubled, the loop bench at slow reported 3 count errors (row lock_count), although the loop locked. This was the doubled run of `make wires` at commit ac2e88b (`signoff run signoff/anktune.toml -j 3 -D wire_scale=2`, schematic with 0.30 fF of estimated wire load). The divided periods counted 25, 23 and 25 clk_out periods, while every fdiv period lay between 3.9956 and 4.0051 ns. A real miscount would move a period by a whole ring period (167 ps) from the 3.998 ns of 24.

- Cause: the bench counted the clk_out rising edges between fdiv rising edges. clk_out comes from the ring through the output buffer and fdiv through the dividers, so the delay from one to the other depends on both paths. In the base run at slow an fdiv edge fell 143 to 147 ps after a clk_out edge. Doubled wires moved the fdiv edges about 21 ps later against clk_out, so they fell within a picosecond of a clk_out edge. A picosecond of jitter moved an edge across it, and the count flipped between 23 and 25.
- Fix: bench/loop_measure.py takes each fdiv edge back by the mean delay from clk_out to fdiv, found as a phase so that it holds across the wrap at a whole period, to the clk_out edge that launched it. The periods are counted between those edges. A skipped or added cycle still shifts every later launching edge by one, so it is still counted. An fdiv edge more than a quarter period from its launching edge makes both of its periods errors, so a scattered fdiv is never counted as clean.

We counted the waveforms that the six loop runs of that `make wires` left again (the stored loop_run files, not a new simulation). The new count gives 0 errors at every corner in both runs, as the old one did everywhere but the doubled run at slow. The tests hold divided edges 0.5 ps after and 0.7 ps before a clk_out edge with 2 ps of jitter. There the old count finds an error in every one of the 11 periods and the new one none, and a skipped cycle is still caught.
