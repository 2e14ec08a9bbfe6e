# Loop deck: time step lost at a reference edge

At a 3.3 ps step ceiling the tt loop stopped with "Timestep too small" at a reference edge after 19 ns. At 2 ps tt and slow ran through, but the fast corner stopped at its first reference edge, at the same instant whatever the bridge and co-simulation delays were.

- Cause: the BBPD's StrongARM latch regenerates at the reference edge, and plain trap integration rings there at the fast corner until it cannot take a step. With the BBPD taken out of the deck the same run went through, and with the PFD or the logic's clock taken out it did not. Gear integration at 2 ps went through one such edge and lost another.
- Fix: the deck runs trap with xmu = 0.45, which damps that ringing and took every failing edge we had at 2 ps. A deck that still loses its step is run again with Gear integration, and a second loss halves the step as well. The bench prints how many decks it ran again (deck_retries).
- d_cosim sometimes reports that the logic stood ahead of ngspice after a step was taken back. That is harmless unless an input event then falls in the past, which fails the run. The bench counts the first kind (logic_steps_ahead).
- Side effect: the damping moves the ring's frequency in the deck by about 0.2% (2.5 integral codes at tt) against plain trap. The presets are found in the same deck with the same settings, so the loop run is consistent with them, but the oscillator bench, which runs plain trap, is the reference for the ring's frequencies. It also let ngspice take longer steps, and the loop run's CPU fell from 21 to 12 minutes a corner.
- At the fast corner some reference edges still defeat damped trap, where the BBPD samples fdiv close to its balance point and its latch regenerates from almost nothing. Those decks go through on the retries.
