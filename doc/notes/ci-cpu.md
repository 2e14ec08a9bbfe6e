# CI's CPU and wall time

The whole sign-off runs every bench at three corners, then plants each fault in a copy and reruns the row that the fault is aimed at, at that row's corners only. The faults start after every other check. We aim at 30 minutes of wall time on 8 cores and at 140 CPU-minutes, because a 2-core machine must still finish inside CI's 120 minutes once the logic's flow and its fault join the run.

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
