# Loop deck: time step lost at a reference edge

At a 3.3 ps step ceiling the tt loop stopped with "Timestep too small" at a reference edge after 19 ns. At 2 ps tt and slow ran through, but the fast corner stopped at its first reference edge, at the same instant whatever the bridge and co-simulation delays were.

- Cause: the BBPD's StrongARM latch regenerates at the reference edge, and plain trap integration rings there at the fast corner until it cannot take a step. With the BBPD taken out of the deck the same run went through, and with the PFD or the logic's clock taken out it did not. Gear integration at 2 ps went through one such edge and lost another.
- Fix: the deck runs trap with xmu = 0.45, which damps that ringing and took every failing edge we had at 2 ps.
- d_cosim sometimes reports that the logic stood ahead of ngspice after a step was taken back. That is harmless unless an input event then falls in the past, which fails the run. The bench counts the first kind (logic_steps_ahead).
- Side effect: the damping moves the ring's frequency in the deck by about 0.2% (2.5 integral codes at tt) against plain trap. The presets are found in the same deck with the same settings, so the loop run is consistent with them, but the oscillator bench, which runs plain trap, is the reference for the ring's frequencies. It also let ngspice take longer steps, and the loop run's CPU fell from 21 to 12 minutes a corner.

## Retry with another method

Damped trap still lost its step at the fast corner, 129 ns into the loop run. The bench then ran the same deck again with Gear integration, but kept the presets that trap had found. Gear runs the ring at another frequency, so the loop started several codes from its real lock point and ended 80 ps off (90.3 ps over the last ten cycles).

- Cause: the ring's frequency in the deck depends on the integration method and on the step ceiling. In the preset runs of one fast-corner run the target lay at 36.2 integral codes with damped trap at 2 ps, 31.5 with Gear at 2 ps and 35.3 with damped trap at 1 ps. Gear against trap is 4.7 codes, about 23 MHz.
- Fix: the presets, the first-edge run and the loop run now always share one method and one ceiling. A deck that loses its step moves the bench to the next setting, and the integral count and the first fdiv edge are found again with it. The settings are tried in this order: trap at 1.5 ps, trap at 1 ps, Gear at 1 ps. The bench prints the setting that ran (numerics_level, step_ceiling_ps).

## Fast corner at 2 ps

With the PFD reset in the deck, the fast corner's first-edge run (12 ns) stopped at 11.03 ns with damped trap at 2 ps, and again with Gear at 2 ps. The run was repeated alone with other settings, with the same logic program and netlist:

| Setting | Result |
|---|---|
| trap, xmu 0.45, 2 ps (also 1.9 and 2.1 ps) | lost at 11.03 ns |
| Gear, 2 ps | lost at 11.03 ns |
| trap 2 ps with gmin 1e-10, itl4 100, abstol 1e-10 or 1e-9, vntol 1e-5, or the sparse solver | lost at 11.03 ns |
| trap, xmu 0.45, 1.5 ps | ran through, 44 s |
| trap, xmu 0.45, 1 ps | ran through, 62 s |
| Gear, 1 ps | ran through, 64 s |

At 11.03 ns fdiv falls while ref_clk is still high. The BBPD's latch has decided, and its low side sits a few tens of millivolts below ground. As the inverter for the complement of div switches, the drain of the conducting cross-coupled nmos on that side (sidea) passes through its source voltage (nodea), near -0.04 V. ngspice reports no node for the failure ("cause unrecorded") and cuts the step to 2.5e-24 s, so Newton fails there for any step once the previous point has been accepted. With a 1.5 ps ceiling the accepted points fall elsewhere and the edge goes through.

The 1.5 ps ceiling is an empirical setting. The same failure can still happen at another edge, so the retry above is kept. Its CPU is counted in cpu_min.

## Results

Before the ring and the logic were merged, the fast corner ran with this ladder at trap 1 ps, after trap at 1.5 ps had lost its step in the first-edge run, and ended 4.5 ps off over the last ten cycles in 24.5 CPU minutes (loop bench at commit 8ad833f). With the merged ring and logic every corner ran at trap 1.5 ps without a lost step: tt and slow at commit 8993854 (23.3 and 22.6 CPU minutes with the comparison model), fast at commit 072cf77 (25.0 CPU minutes) and at commit ae836a7 (22.5 CPU minutes). The fast corner's deck at the operating point still needs the sparse solver and other start levels at times (deck_retries 4). The jobs take 22 to 25 CPU minutes, with little room below the 30-minute aim for a CI job.

## Run length

The fast corner's loop job sets the length of the CI run, because its 1 ps ceiling makes the loop run itself take about 20 CPU minutes. The loop run was cut from 200 to 160 ns (40 reference cycles). Both corners had settled to their bang-bang limit cycle by cycle 30 in the 200 ns runs, and the last ten cycles are judged either way. Loop bench, `signoff sim signoff/anktune.toml loop --corner CORNER` on the schematic:

| Corner | Run | Lock (ps, last ten cycles) | agree_error_pct | CPU (min) |
|---|---|---|---|---|
| slow | 200 ns, commit 70832c3 (with the closing fix applied to the model part afterwards) | 5.50 | 11.7 | 19.7 |
| slow | 160 ns, commit 13720bc with RUN = 160 ns | 5.67 | 11.7 | 16.8 |
| fast | 200 ns, commit 13720bc | 4.01 | 12.8 | 27.6 |
| fast | 160 ns, commit 13720bc with RUN = 160 ns | 4.91 | 12.8 | 23.6 |

A fresh try of the 1.5 ps ceiling at fast (commit 8d2a82d) lost its step in the first-edge run at 11.03 ns again, so fast keeps starting at 1 ps.
