# Behavioural loop: start error short of 50 ps

The first tt run of the behavioural loop deck started from 40.3 ps instead of the intended 50 ps.

## Cause

The reference edge was placed 50 ps plus an estimated 15 ps buffer delay ahead of the first fdiv edge. Two things were missing from that estimate:

- the reference pulse reaches mid-rail 10 ps after its delay, half of its 20 ps edge;
- the two kit inverters took about 16 ps at tt, and they will take longer at the slow corner.

The fdiv edge itself came 1.7 ps after the fitted prediction, which is within what the first nanoseconds of vprop movement explain.

## Fix

A start run of 0.8 ns with the pump off now releases the reference at 0.5 ns and times ref_clk against it. The reference is placed from that measured delay, and the same run gives the rest levels of vprop and vtune. It costs a few CPU seconds, against the 200 ns loop run.

## Start offsets of the ring bench

The transistor loop starts vprop and vtune low by the charge that the ring bench finds the ring's swing pumps into them. We tried the same offsets here, and the tt run started with vtune 18 mV below its rest level, where it stayed until the first reference edge. The error then grew to 99 ps and was still 38 ps after 200 ns. The behavioural ring nodes already sit on their swing in the operating point, so no such charge arrives at start-up. The deck now starts from its own operating point.

## Node shunts and the divider

With the node shunt at 100 MOhm, as in the transistor loop deck, vtune sits near 0.476 of vprop instead of one half, because the shunt parallels the 10 MOhm bottom resistor. Read as vtune / 0.5, vprop then looked about 17 mV low and the oscillator about 7 MHz slow of the fit. The tt run's accumulator passed the fitted lock point and was still falling after 200 ns, with 12.8 ps left. The model now divides vtune by the ratio at rest from the deck's own operating point, and the lock point is taken at vprop at rest.
