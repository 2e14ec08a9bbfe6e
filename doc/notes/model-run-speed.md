# Loop model: run speed

A ramp of the loop model took about 12 us of CPU a reference cycle, and the model bench spent about 13 of its 27 CPU minutes a corner in its four cold starts and twelve ramps. We restructured model/anktune_model.sv and model/loop_top.sv so that every reference cycle does less work, with the equations, the noise draws and the order of the model's events unchanged. Every trace and every printed line we compared is bit-identical to that of the unchanged sources (commit e0c26f4). A ramp now takes about 3.3 us of CPU a cycle, and the build about 21 s.

## Where the CPU went

A reference cycle in lock holds 11 model events: the two reference edges, the input read 1 ps after the falling edge, the bank load, the two divider thresholds and the two output edges, the PFD's reference edge and reset, and the BBPD. On a ramp at tt (N = 26, hot, with noise) perf put about four fifths of the CPU in the model's own process and its calls to libm, and most of the rest in the simulator's scheduling and the logic.

- The Newton solve for the next divider threshold ran at every event, with the ring frequency, the rail time and two exponentials found again at every step. Verilator unrolled its 50 steps and the loops of the table set-up, which made 10 MB of C++ and most of the 46 s build.
- The drift lookup scanned all 108 drift rows (tt) up to nine times at each of three band updates a cycle.
- Every event was a wait of the model's process. Every wake-up of the simulator evaluates the logic's combinational cones again, because the model writes its outputs from a process with timing controls, and this became the largest cost once the arithmetic was cut.

## Changes

- The closed form (frequency and slope at vprop, end level, rail time) is found once an event and shared by the step and the solve, and the solve reuses the step's exponential where the interval ends before the rail. The frequency after a step is kept for the next event while base holds.
- A divider threshold is solved only when it can come before the next other event. Up to the rail the closed form's frequency is linear in vprop, so the ring gains no more than the larger of its frequencies at vprop and at the end level (or the rail) a second, which gives a lower bound on the crossing time. The margin (1 fs and a part in 1e9) lies far above the solve's rounding, so a skipped solve is one whose result would have lost to another event. This cuts the solves from 11 to 2 a cycle.
- The drift bands of every band (the two bands with rows and the share between them) and the rows of every band are found once when the tables load. The tuning curve's slopes are stored, and the band is found once per event, at its end, where the reference edge and the load had each found it. The pump's restart skips its exponential once 1 - exp(-x) rounds to exactly 1 (x > 38).
- The loops of the table set-up and of the solve are kept rolled (`/*verilator unroll_disable*/`).
- In loop_top an event that moves no output runs ahead of the simulator's time in the same activation as the event before it, when that one moved no output either (parameter RUN_AHEAD). Nothing but the model's own edges moves its inputs between two of its events there, so the inputs read are those of the event's own time. A threshold whose output edge follows at the same instant, where div_delay is 0 as in the logic bench's parameter files, waits like the edge. The chain of waits is kept in whole fs as the simulator rounds it (clock_fs), so every output edge keeps its fs. The logic bench drives inputs at times of its own and leaves RUN_AHEAD off, which keeps every wait. The waits of a ramp fell from 11.0 to 7.6 a cycle.
- loop_top writes the trace 64 records at a time. %u writes a wide value least significant word first, so the bytes are those of one write a record.
- The per-event checks are if and $fatal in place of assert, with the same messages, which skips Verilator's enable lookup for every assertion.

Counts on the tt ramp at N = 26 (hot, noise, 5 392 100 cycles), from copies of the model with counters:

| Per reference cycle | Before | After |
|---|---|---|
| Events | 11.0 | 11.0 |
| Threshold solves | 11.0 | 2.0 |
| Newton steps | 34.2 | 4.0 |
| Waits of the model | 11.0 | 7.6 |

## Gains of each step

The six ramps of the check set below (N = 26 hot with noise and N = 20 cold without, at each corner) took 344 s of CPU before. The figures come from runs on the shared machine under the load of other jobs, so they scatter by about 10%. The last two steps were measured by instruction count (valgrind cachegrind, tt N = 26 hot noisy ramp cut to 200 000 cycles).

| Commit | Change | Six ramps (s) | Build (s) |
|---|---|---|---|
| e0c26f4 | unchanged sources | 344 | 46 |
| c01fb99 | closed form per event, solves skipped, drift tables, rolled loops | 146 | 24 |
| 1f26045 | events run ahead in loop_top | 114 | 21 |
| 83524b5 | trace in blocks | 2.3% fewer instructions | |
| 96f7406 | checks as conditions, zero-delay threshold waits | 1.4% fewer instructions | |

The whole change takes the cut run from 20.4 to 6.0 billion instructions (3.4 times).

## Results

Model runs, `python3 -m model.run all --folder DIR --params /work/base/build/signoff/anktune/spec/model/CORNER/model_params.txt` with the unchanged sources (commit e0c26f4) and then with commit 96f7406, one corner after the other with 3 workers. CPU seconds are from each folder's cpu.csv. Every printed figure is the same before and after at every corner.

| Corner | Build before | Build after | Ramp before, mean (min to max) | Ramp after, mean (min to max) | Whole command before | Whole command after |
|---|---|---|---|---|---|---|
| tt | 48.6 s | 20.6 s | 61.6 s (54.4 to 74.1) | 18.1 s (16.1 to 21.3) | 13.1 min | 4.0 min |
| slow | 45.7 s | 21.9 s | 56.5 s (41.4 to 79.6) | 20.7 s (14.3 to 30.6) | 12.1 min | 4.5 min |
| fast | 45.2 s | 21.3 s | 51.2 s (39.4 to 63.8) | 17.1 s (13.1 to 22.3) | 11.0 min | 3.8 min |

The tt ramp at N = 26 (hot, noise) went from 63.3 to 18.0 s, or from 11.7 to 3.3 us a reference cycle. The four cold starts take under 0.3 s together. The logic bench (`bash tb/build.sh logic DIR`) reported cpu_min 1.07 before and 0.65 after.

## Equivalence

We compared the model's runs of the unchanged sources and of commit 96f7406 with `cmp` on trace.bin and `diff` on the printed lines (the simulator's own report lines, which hold wall times, left out). All of these are identical:

- At each corner's parameter file of the model bench: the ramps at N = 26 hot with noise and N = 20 cold without, cold starts at N = 20, 24 and 26, and two step runs (preset scenario, ref_lead 50 and -30 ps, noise off and on, a fast gain for the first 3000 cycles).
- At each of the logic bench's parameter files (tests/cases): cold starts at all four ratios, a noisy cold start, the same two step runs, and ramps at tt (N = 24 hot, noise) and slow (N = 22 hot).
- Two step runs of a ring fitted in the transistor deck.
- The logic bench's 34 case logs, with the logic's state log and its time stamps, failures = 0.

`python3 -m pytest -q tests/test_model.py tests/test_logic_bench.py` passes (31 tests).

Two differences remain, both only in runs that stop. A $fatal in an event that ran ahead prints the simulator time of the last wait in its prefix, while the model's own message is the same. A run that stops on a $fatal loses the trace records of its last block, but run.py fails such a run before it reads the trace.

## Tried and left out

- Keeping the inner loops of the table set-up rolled too cut the C++ from 1.5 to 1.0 MB and its compile by about a third, but Verilator then made the table set-up and the event loop one coroutine, and the ramps took 5% more instructions.
- OPT_FAST=-O3 and -fno-math-errno gave no gain above the scatter of the runs.
- The waits left are the seven edges and inputs a cycle that move an output or follow one. Fewer would need the model to know which of the logic's reactions its next events read.
