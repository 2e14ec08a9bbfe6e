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

## Fast corner at 1.5 ps

Since that try the ring has gained its starving-bias filter with the settle switch, the bias cell has changed and the sigma-delta has moved onto the ring over 4. We ran the fast corner's presets, first-edge run and loop run again at damped trap 1.5 ps, calling the loop bench's own functions of commit 3088ec0 in their order. The first-edge deck's operating point failed with KLU and solved with the sparse solver, which is the bench's own retry, and the run then went through the fdiv edge at 11.03 ns. The 160 ns loop run went through as well.

We then ran that first-edge deck alone with other settings, with the same presets, logic program and netlist. It is the deck loop_first_edge_sparse.sp that the bench run of commit 5b8d5c7 below writes, run in its folder as in the README's "Running a deck by hand" with its .options and tran lines edited. CPU seconds are on the shared machine with two decks at a time:

| Setting | Result | CPU (s) |
|---|---|---|
| trap, xmu 0.45, 1.25 ps | ran through | 75 |
| trap, xmu 0.45, 1.4, 1.45, 1.5 or 1.55 ps | ran through | 72 to 90 |
| trap, xmu 0.45, 1.6 ps | lost at 11.03 ns | |
| trap, xmu 0.45, 1.75 ps | ran through | 62 |
| trap, xmu 0.45, 2 ps | lost at 11.02 ns | |
| trap, xmu 0.5, 1.5 ps | ran through | 88 |
| trap, xmu 0.5, 0.3 or 0.2, 2 ps | lost at 10.02 ns, the first reference edge | |
| Gear, 1.5 ps | ran through | 95 |
| Gear, 2 ps | lost at 11.07 ns | |
| trap, xmu 0.45, 1.5 ps, accumulator preset moved by -0.14, -0.012, +0.012 or +0.13 codes | ran through | 67 to 77 |
| trap, xmu 0.45, 1.5 or 1.25 ps, with the 1 ps presets of the reference run below (KLU) | ran through | 86, 99 |

The lost steps look as before: ngspice records no cause and cuts the step to about 2.5e-24 s. Whether a ceiling takes the edge at 11.03 ns does not follow its size (1.6 ps loses it where 1.75 ps takes it), so 1.5 ps stays an empirical setting. It took the edge with every preset that we tried, so the fast corner now starts at trap 1.5 ps, as tt and slow do. The settings after it are unchanged, and a lost step still moves the bench to trap at 1 ps and then Gear at 1 ps, with the presets found again.

The fast corner's figures at 1.5 ps agree with the 1 ps run. The reference is the loop bench's fast job in the sign-off run of commit 1fdb1bc, and both runs are on the schematic:

| Figure | trap 1 ps, commit 1fdb1bc | trap 1.5 ps, commit 5b8d5c7 |
|---|---|---|
| phase_error_ps | 4.25 | 4.17 |
| count_errors | 0 | 0 |
| initial_error_ps | 50.79 | 50.79 |
| agree_error_pct | 11.98 | 12.39 |
| preset_units and accumulator_lock | 41.42 | 42.21 |
| accumulator_end | 41.88 | 42.68 |
| unit_mhz | 4.705 | 4.645 |
| model_kvco_mhz_per_v | 547.8 | 548.1 |
| power_mw | 1.319 | 1.319 |
| preset_error_alone_mhz | -0.47 | -0.69 |

The found count moves by 0.79 codes (3.7 MHz, 0.06%), because the ring's frequency in the deck depends on the step ceiling, as the preset runs above showed. The accumulator ends 0.46 and 0.47 codes above its found count, so the loop settles the same distance from its presets in both runs.

## Bench schedule

The loop bench is one chain of decks: the operating point, the band search, the integral counts, the first-edge run, the loop run and the model runs. The comparison's block decks and the model's build hang off it. The bench now runs the independent decks side by side, with at most three child processes at once (cpu.limit, ANKTUNE_WORKERS, 3 by default):

- A side thread runs the comparison's pump, BBPD and divider decks and then the model's Verilator build.
- Both counts of each integral count try run at once.
- The comparison ring's two pushed decks start as soon as the presets are known. They run one after the other beside the first-edge and loop runs, so that the chain never waits for a slot. A lost step waits for them, and the next setting runs them again.
- The bias cell's operating point runs before the side thread starts. Before, both threads ran it at once.

Every deck is the same as before, with the same settings, so the figures do not change. At tt every figure but cpu_min equals the reference run's, and at fast the phase errors equal, cycle for cycle, those of the run of the same decks in the old order above.

Loop bench, `signoff sim signoff/anktune.toml loop --corner CORNER --out build/NAME`, on the schematic. CPU is the bench's cpu_min, and the loop run's CPU comes from its cpu.csv. Wall is that of the `signoff sim` command, and for the sign-off run the time from the job's command file to its log:

| Corner | Run | Setting | Wall (min) | CPU (min) | Loop run CPU (min) |
|---|---|---|---|---|---|
| fast | sign-off run of commit 1fdb1bc, every job side by side | trap 1 ps | 27.6 | 29.8 | |
| fast | commit 3088ec0, alone | trap 1 ps | 19.5 | 22.0 | 14.9 |
| fast | commit 5b8d5c7, alone | trap 1.5 ps | 16.6 | 21.0 | 13.5 |
| fast | commit 5b1e1bf, alone | trap 1.5 ps | 15.4 | 19.6 | 13.0 |
| tt | sign-off run of commit 1fdb1bc, every job side by side | trap 1.5 ps | 20.0 | 21.4 | |
| tt | commit 5b8d5c7, alone | trap 1.5 ps | 14.7 | 18.9 | 12.0 |

The sign-off run shared the machine with every other job, which slows each deck, so the runs made alone are the fair comparison. The run of commit 3088ec0 gave every figure of the sign-off run's fast job but cpu_min. Against it the fast job takes a fifth less wall time and a tenth less CPU. The 1.5 ps ceiling takes a third off the loop run's time points (112789 written against 167940) but only 13% off its CPU, so each point costs about 30% more at the longer step. In the fast run of commit 5b1e1bf the loop run takes 13.0 of the 19.5 CPU minutes in the ledger, the first-edge run 1.1, the band search and the integral counts 1.7, the pushed decks 0.4, the comparison's block decks 2.6 and the model's build 0.7. The loop run alone sets 13 of the 15.4 minutes of wall time.

## Comparison decks

Every deck that block_figures runs gives a parameter that the comparison model reads. anktune_model.sv reads each of them through param(), which stops the model when one is missing from its file, and vcm_v, the one pump figure that the comparison does not take, comes from the pump's DC deck together with parameters that it does take. No deck was dropped. CPU is from the fast run of commit 5b1e1bf:

| Deck | Parameters | CPU (s) |
|---|---|---|
| pump_dc | icp_0_a to icp_15_a, mismatch, cal_a | 22 |
| search_0 to search_13 | bbpd_offset_s, and the delay at which lock_seed0 runs | 8 |
| lock_seed0 | reset_pulse_s, and the first point of the PFD and pump balance | 22 |
| balance_0, balance_1 | pfd_pump_offset_s | 44 |
| pump_restart | restart_s | 15 |
| loop_ratio | div_duty, div_delay_s | 46 |
