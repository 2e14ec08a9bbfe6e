# Pump bench: time step lost at clock edges

## Cause

Several runs of the pump bench stopped with "Timestep too small" just after a clock or switch edge, or at the operating point. Each time the same deck completed with a smaller ceiling on the time step or with another integration setting, so these are numerical failures of the solver on stiff nodes, not circuit faults. We met them in this order:

- The forced-vprop deck at the slow corner with a 20 ps ceiling, and a lock run at tt with a 5 ps ceiling, at a node of the clock drivers.
- A search run at the fast corner with a 2 ps ceiling, at the first driver, where the pulse source drove the gates directly. With 2 kOhm in front of the driver it still stopped. Gear integration, a 1 ps ceiling and trap with xmu=0.45 each completed it, while a tighter reltol did not.
- Lock runs at tt with a 3 ps ceiling. The same deck with a 30 fF capacitor in place of the three split varactors ran in 2 s instead of 37 s and without trouble, so the varactors on vprop are the stiff part.
- The forced-vprop deck at the fast corner with a 5 ps ceiling, at a driver input that had only 2 kOhm and a few femtofarads, a time constant near 2 ps.
- Lock runs at the fast corner at the operating point, where gmin and source stepping both gave up. A 10 GOhm shunt on every node let one seed's run solve, but another seed's run then failed the same way. ngspice reported singular internal nodes of the split varactors' devices, and that deck with a 30 fF capacitor in their place solved at once. After later changes to the PFD a third seed's operating point failed again with the capacitor in place, and solved once the PFD's idle state was given as a starting guess (.nodeset).

## Fix

- Every deck runs trap with xmu=0.45, a slight damping of the trapezoidal rule, and with a 10 GOhm shunt on every node (rshunt), as the ring's own runs use.
- Every clock and switch drive passes through 2 kOhm into a driver that carries 10 fF on its input, a 20 ps time constant.
- The lock and search decks run with a 1 ps ceiling, and the forced-vprop deck with a 5 ps ceiling.
- The lock decks give the PFD's idle state (both outputs low, reset low) as a .nodeset.
- In the lock decks a 30 fF capacitor stands in for the ring's three split varactors. With the ring nodes held still at mid-rail the three cells showed only about 3 fF at the fast corner (a 20 mV step of vprop), far below their capacitance averaged over the ring's swing, so they were neither a faithful load nor a solvable one here. The decks now hold the divider and the varactors with p1 to p3 driven by the ring's own node shapes, which solves at every corner (see the note on the pump's ring load).

A run that still stops this way fails the bench, as every ngspice error does.
