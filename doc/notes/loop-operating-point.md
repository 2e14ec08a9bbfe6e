# Loop deck: operating point

The whole-loop deck at first had no operating point. Gmin stepping, source stepping and the transient fallback all failed, at tt with a 1 GOhm node shunt and at the fast corner with any shunt we tried.

- Cause: the Johnson counter in divmod is free in the deck, and a free Johnson ring has no single DC solution. At -40 C ngspice found none at all. The split varactors' tuning node behind its 10 MOhm divider and the PFD's keeper loops add nodes with almost no DC path.
- Fix: the deck holds the dividers in reset through the operating point, as the logic holds them while the loop is open, and releases them 1 ns into the run. Every node carries 100 MOhm to ground. KLU is tried first and the default sparse solver second, since each converged where the other did not.
- Side effect: the 100 MOhm shunt sits across the lower 10 MOhm of the tuning divider, which then gives 0.476 of vprop. The presets are found in the same deck, so they include it.
