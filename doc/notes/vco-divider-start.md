# VCO bench: the varactor divider starts off its DC level

## Cause

Ring runs start with the ring at rest, and vprop and the divider node (vtune in ring_vco) at their DC values. As the ring starts, the charge that the split varactors' gates take from the divider node over a cycle differs from the charge they held at rest, and the divider node jumps by that charge over its own capacitance. At tt it averaged 16 mV (vprop = 0.55 V) to 21 mV (0.15 V) above vprop/2 over the first nanoseconds, and vprop itself about 4 mV high. The divider returns with a time constant near 400 ns (5 MOhm and 80 fF), far longer than a run. Uncorrected, the vco bench measured the ring about 15 MHz fast at tt and the tuning curve shifted along vprop.

In silicon this is part of the power-up settle and costs nothing later, because the divider carries no average current once the ring runs. A deck of the whole loop meets the same jump.

## Fix

Every ring run checks the average of vprop and of the divider node over the periods it measures. When either is more than 0.5 mV off its DC value, the run is repeated with both starting values moved by the error, and the correction is kept for later runs at the same corner, temperature and vprop. A run that does not settle within eight tries fails the bench.

The ring was later scaled up four times, and its varactors' start-up charge with it, while C2 on vprop stayed at 100 fF. At the fast corner (coarse 0, fine 15, integral 63) vprop then averaged 13, 4.8, 1.6 and 0.5 mV above its DC level in four tries, each correction removing about two thirds of the error, and the bench failed at four tries. A run now has eight.
