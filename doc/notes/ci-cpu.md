# CI's CPU and wall time

The whole sign-off runs every bench at three corners, then plants each fault in a copy and reruns the row that the fault is aimed at, at that row's corners only. The faults start after every other check. We aim at 30 minutes of wall time on 8 cores and at 200 CPU-minutes with the logic's flow and its layout fault inside the run (140 without them), because a 2-core machine must still finish inside CI's 120 minutes.

## Reading the CPU of a run

Every command bench prints its own CPU as `cpu_min`, the user and system time of the bench and of every simulator it ran. Each deck, Verilator build and model run also appends its CPU and wall seconds to `cpu.csv` in its corner's folder (bench/cpu.py). `make test` prints the table of every bench run of the sign-off and of each fault's own run (bench/cpu_table.py), and .ci/run prints the whole run's wall time and CPU at its end.

## Before

`.ci/run` in a clean clone of commit 1fdb1bc with an empty HOME, on 8 cores, took 51.1 minutes of wall time and 282.7 CPU-minutes. The spec check took 36.5 minutes and the faults 13.0 minutes.

| Bench | tt | slow | fast | Sum (CPU-min) |
|---|---|---|---|---|
| vco | 7.44 | 6.18 | 6.29 | 19.9 |
| div | 10.65 | 10.45 | 10.63 | 31.7 |
| pump | 8.05 | 8.07 | 8.28 | 24.4 |
| pump_dc (passives crossings) | | 0.49 | 0.46 | 1.0 |
| logic | 1.31 | | | 1.3 |
| model | 31.38 | 27.32 | 27.16 | 85.9 |
| loop | 21.40 | 19.94 | 29.76 | 71.1 |
| fault div_undecoded_feedback (div at every corner) | 8.51 | 8.42 | 7.47 | 24.4 |
| fault ring_fine_driver (vco at every corner) | 7.47 | 5.93 | 6.37 | 19.8 |
| fault logic_missing_preload | 1.30 | | | 1.3 |

The unit tests took 1.6 CPU-minutes. signoff starts the bench runs in the order of the rows, so the first eight slots went to the vco, div and pump benches, and the loop's fast corner, the longest single run (27 minutes, 21 of them in its 1 ps loop run), started 9 minutes late.

## After

`.ci/run` in a clean clone of commit 0ce9694 with an empty HOME and the specification's folder beside it, on 8 cores, took 31.4 minutes of wall time and 177.7 CPU-minutes. The unit tests took 1.2 minutes, the spec check 24.4 minutes and the faults 5.6 minutes. Every fault was caught. The run failed at one row: at fast the divider's count decks at 50 points a cycle lost their step within the first nanosecond and finished at 2 ps, but signoff voids a run in which ngspice printed an error, so divider_count and divider_headroom had no value at fast. The count runs at -40 C now start at 2 ps (commit after 0ce9694), and the div bench at fast alone then gave every figure as before at 8.41 CPU-minutes (`signoff sim signoff/anktune.toml div --corner fast`).

| Bench | tt | slow | fast | Sum (CPU-min) | Before |
|---|---|---|---|---|---|
| vco | 6.71 | 5.51 | 5.73 | 18.0 | 19.9 |
| div | 7.42 | 7.02 | 8.84 | 23.3 | 31.7 |
| pump | 7.28 | 7.33 | 7.47 | 22.1 | 24.4 |
| pump_dc (passives crossings) | | 0.36 | 0.36 | 0.7 | 1.0 |
| logic | 0.59 | | | 0.6 | 1.3 |
| model | 13.83 | 13.05 | 12.95 | 39.8 | 85.9 |
| loop | 17.64 | 16.59 | 19.94 | 54.2 | 71.1 |
| fault div_undecoded_feedback (divider_count_slow, div at slow) | | 5.06 | | 5.1 | 24.4 |
| fault ring_fine_driver (ramp_noise_peak, model at slow) | | 11.90 | | 11.9 | 19.8 |
| fault logic_missing_preload | 0.55 | | | 0.6 | 1.3 |
| All bench and fault runs | | | | 176.1 | 280.8 |

The bench figures at tt were compared before and after each change by the change's own note: the model bench's tables (note on the model bench's tables), the model's speed (note on the model run's speed, bit-identical traces) and the loop's time step (note on the loop's time step). The divider's counts, duty and power at 50 points a cycle were equal to those at the 2 ps ceiling within 0.01% of duty and 1% of power at tt and slow.

## Attempts

| Attempt | Change | CPU-minutes of what it touched, before and after |
|---|---|---|
| 1 | Each circuit fault aims at a row judged at one corner: the divider's undecoded feedback at divider_count_slow (div at slow alone), the fine-driver slip at ramp_noise_peak of the model bench at slow; the divider's count decks at 50 points a cycle | faults 45.5 to 17.5; div 31.7 to 23.3 |
| 2 | The model bench's tables at the points that the search and the ramps need, and the Verilator model about three times faster with bit-identical traces | model 85.9 to 39.8 |
| 3 | The loop bench runs its independent decks side by side (at most three ngspice runs at once) and starts fast at the 1.5 ps ceiling; the sign-off runs half again as many bench runs as cores, so the loop's corners start in the first batch | loop 71.1 to 54.2; the whole run's wall 51.1 to 31.4 minutes |

Tried and not kept: the pump's lock deck at a 2 ps ceiling moved the ripple by 1.35% and the held vprop by 1.4% at fast, beyond the bench's own accuracy check, so it keeps 1 ps.

## With the flow inside

`.ci/run` in a clean clone of commit 9d81fde with an empty HOME and the specification's folder beside it, on 8 cores, took 57.6 minutes of wall time and 264.9 CPU-minutes. That run is not a clean measure: four helper jobs of about one ngspice run each shared the machine from its third minute, the load average stayed between 14 and 20, and the three pump bench runs passed their 25-minute limit and were stopped, so reference_spur had no value and the spec check ended in error. Every other row was met, the flow's three rows among them, and all four faults were caught, the layout fault with them.

| Bench | tt | slow | fast | Sum (CPU-min) |
|---|---|---|---|---|
| vco | 6.17 | 5.00 | 5.18 | 16.4 |
| div | 6.87 | 6.62 | 8.22 | 21.7 |
| pump | stopped | stopped | stopped | about 22 when it finishes (7.1 to 7.5 a corner at commit 0989838) |
| pump_dc (passives crossings) | | 0.35 | 0.36 | 0.7 |
| logic | 0.78 | | | 0.8 |
| model | 13.87 | 12.85 | 13.17 | 39.9 |
| loop | 16.88 | 15.74 | 19.38 | 52.0 |
| flow | 48.93 | | | 48.9 |
| fault div_undecoded_feedback (divider_count_slow, div at slow) | | 5.14 | | 5.1 |
| fault ring_fine_driver (ramp_noise_peak, model at slow) | | 12.62 | | 12.6 |
| fault logic_missing_preload | 0.77 | | | 0.8 |
| fault flow_period_in_ns (flow_slack, flow) | 44.86 | | | 44.9 |
| All bench and fault runs | | | | 243.8 without the pump runs |

With the pump's three runs at their usual 22 CPU-minutes the whole run needs about 265 CPU-minutes, 65 past the 200 aimed for. The flow and its fault take 94 of them, against the about 60 left for them, and the detailed router takes most of each flow (31 CPU-minutes of the 39.8 that the flow takes alone, note on the flow). The flow's own figure rose from 39.8 CPU-minutes alone to 48.9 here, because its eight threads shared the cores with the bench runs.

## A whole run that passed

`.ci/run` in a clean clone of commit c6d41d0, with an empty HOME and the specification's folder beside it on 8 cores, ended in SIGNOFF PASS: 32 of 32 spec items and 4 of 4 faults. It took 49.7 minutes of wall time and 313.1 CPU-minutes. A helper job of two ngspice runs shared the machine for its first 37 minutes, so this is not a clean measure either, but every pump run finished inside its limit.

| Bench | tt | slow | fast | Sum (CPU-min) |
|---|---|---|---|---|
| vco | 7.39 | 5.90 | 6.14 | 19.4 |
| div | 8.23 | 7.89 | 9.79 | 25.9 |
| pump | 8.02 | 8.09 | 8.24 | 24.4 |
| pump_dc (passives crossings) | | 0.47 | 0.40 | 0.9 |
| logic | 0.91 | | | 0.9 |
| model | 16.12 | 15.16 | 15.40 | 46.7 |
| loop | 20.44 | 19.28 | 23.17 | 62.9 |
| flow | 54.76 | | | 54.8 |
| fault div_undecoded_feedback (divider_count_slow, div at slow) | | 5.34 | | 5.3 |
| fault ring_fine_driver (ramp_noise_peak, model at slow) | | 14.30 | | 14.3 |
| fault logic_missing_preload | 0.76 | | | 0.8 |
| fault flow_period_in_ns (flow_slack, flow) | 54.82 | | | 54.8 |
| All bench and fault runs | | | | 311.0 |

Against the run of commit 9d81fde every bench took more CPU, with the loop at 63 against 52 and each flow at 55 against 45 to 49. The machine ran more jobs at once, which costs each of them more CPU, so the run still needs about 110 CPU-minutes more than the 200 aimed for, and the flow and its fault hold 110 of the 311.

At commit 4ec24b7, with the bias cell's new cores, the pump's ring load, the drift rows at both passives crossings and both temperatures, and the vcm rows at both temperatures, `.ci/run` in a clean clone passed again: SIGNOFF PASS, 35 of 35 spec items and 4 of 4 faults, in 51.0 minutes and 301.1 CPU-minutes on 8 cores. `make mismatch` ran beside it with four ngspice runs at nice 19. The four vco_drift runs took 14.5 CPU-minutes and the four pump DC runs 1.7, the loop bench 57.1, the model bench 47.4, the pump bench 27.2, the flow 49.8 and its fault 47.5.

## The pump bench stopped by the run's own load

`.ci/run` in a clean clone of commit f3668b2, with an empty HOME and the specification's folder beside it on 8 cores and nothing else on the machine, ended in SIGNOFF FAIL after 70.2 minutes and 490.8 CPU-minutes. The pump bench was stopped at its 25-minute limit at every corner with about 10 CPU-minutes done, so reference_spur and pfd_reset_shortest had no value. Every other row was met and all four faults were caught.

The cause is the run's own load. `make signoff` starts 12 bench runs on 8 cores, the loop bench runs three decks at once at each corner, the div bench four, and the flow takes eight threads, so the load average stayed between 15 and 18 while the pump bench ran its lock seeds one after another. Run alone at the same commit, three corners side by side, the pump bench took 13 minutes and 12.8 to 13.5 CPU-minutes a corner and met both rows. Every job also cost more CPU than in the runs above: the loop 33.7 to 37.1 CPU-minutes a corner, the model bench 24.7 to 30.1, the flow 77.8 and its fault 68.5.

A second clean-clone run, of the documents' commit after f3668b2, stopped the pump bench at 25 minutes in the same way, and the vco bench at tt took 26 of its 30 minutes in the first run. Both time limits are now 60 minutes, so that the benches finish under the run's own load. No row, step or seed count changed. The remedy for the load itself is one count of processes, at most the machine's cores, shared by the bench runs and the ngspice runs inside them, with the pump's seeds side by side within the bench's share. It is not built, and the aim stays open on the pending list (key ci-time).

## What holds the rest

Without the flow the best run is the one at commit 0ce9694, 31.4 minutes and 177.7 CPU-minutes, against the 30 minutes and 140 CPU-minutes aimed for then. The loop bench holds the largest share, 17 to 20 CPU-minutes a corner: 160 ns of the whole transistor loop at a 1 to 1.5 ps step, with the logic co-simulated, its presets and its comparison decks. Its fast corner also sets the wall time: it runs for about 16 minutes of the spec check's 24, and the faults start only when every other check has ended. The model bench's block tables take 13 a corner, and the vco, div and pump benches 6 to 9 a corner each, all transistor transients at the steps that their own accuracy checks allow. With the flow and its layout fault the run needs about 265 CPU-minutes, past the 200 at which a 2-core machine finishes inside CI's 120 minutes. The next cuts are the flow's detailed routing, which a smaller netlist shortens, and one loop deck fewer per corner. The aim stays open on the pending list (key ci-time).
