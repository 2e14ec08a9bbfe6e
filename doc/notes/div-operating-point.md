# Divider bench: no operating point and lost time steps at -40 C

At the fast corner (ff, 0.735 V, -40 C) the first divider deck stopped before its first time step. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and every node voltage came back as NaN. The modulus counter alone, with its clock and reset from sources, showed the same failure, while the same netlist solved at 25 C and at -20 C. The result moved with small changes to the deck (one clock level or another, with or without the reset devices), which points at a Newton iterate where the model returns NaN rather than at a node without a DC path. A 1 TOhm rshunt, a larger gmin and .nodeset on the stage outputs did not make it dependable.

Skipping the operating point (`uic`) got the runs going, but at a 4 ps maximum step they then stopped part way with "Timestep too small" (ngspice names node `in`, though the failure also came with the input driver removed). Gear instead of trap, xmu, itl4 and chgtol only moved the point of failure. A 2 ps step ran a whole 40 ns count deck through at -40 C.

Fix, in bench/div.py:

- Every divider run starts with `uic`. rst is high from time zero and sets every stage within the first input cycles, before the count starts.
- The maximum step is 2 ps, or 50 points a cycle where that is finer. The CPU time per run stays close to that at 4 ps, because each step needs fewer Newton iterations (the tt deck for ratio 0 at 5.0 GHz from a div bench run, rerun at each step, took 45 s at 4 ps, 50 s at 2 ps and 92 s at 1 ps).
- A run that still ends in "Timestep too small" is repeated once at 1 ps, and a second failure stops the bench. No run of the three corners needed the repeat.

Any deck that holds divmod (the loop deck too) is likely to meet the same failure at the fast corner.
