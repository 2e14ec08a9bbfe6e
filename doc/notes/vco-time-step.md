# VCO bench: runs lost at the operating point and the first steps

## Cause

The first ring decks solved an operating point with p1 held low and p2 held high, then released them so the ring oscillated from the first step. Several runs of the vco bench stopped with "Timestep too small":

- At tt, runs with a coarse leg switched off stopped at the first time point, naming the stack node between the leg's switch and its inverter. Both devices are off there and the node floats.
- At the fast corner, a run at 4.7 GHz with a 5 ps step ceiling stopped at 71 ps, naming vstn, which moved by only 3 mV. With a small kick in place of the held nodes, the operating point of the balanced ring itself failed to converge in the same deck.
- At the slow corner, a run failed at the first time point even at half the step.

## Fix

- Ring decks skip the operating point (uic). The ring starts at rest with p1 low, p2 high and p3 at mid-rail, and vprop, the divider node and vstn start near their DC values, so the measurement is not delayed by the settling of the loop filter and the divider.
- rshunt = 10 GOhm on every node keeps the floating stack nodes defined. It puts 70 pA at most on any node.
- Steps never exceed 2.5 ps, which is finer than 50 points a cycle for any ring below 8 GHz.
- A run that still stops this way is repeated once at half the step, under its own name (suffix _fine), so the log shows it. A second failure fails the bench, as every ngspice error does.
