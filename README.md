# anktune

anktune is a 5.0 to 6.5 GHz hybrid PLL on ASAP7 that clocks the half-rate transmitter of a 10 to 13 Gb/s serial link (12 Gb/s nominal). It multiplies a 250 MHz reference by N = 20 to 26. The proportional path is analog: a tri-state PFD and a trimmed charge pump drive a resistor, and that node (vprop) tunes a split varactor on every ring node, with half its fins regular-threshold and half low-threshold. The integral path is digital: a StrongARM bang-bang detector feeds an accumulator whose integer part switches a 64-unit varactor bank and whose fraction is dithered by a first-order sigma-delta clocked by the ring divided by 4. Coarse bands come from inverter legs and fine bands from a 4-bit varactor bank.

This is a pre-layout design on the kit's predictive 0.7 V FinFET models, judged at three corners of process, supply and temperature.

```
 ref_in --buf--+------------------> PFD --up/dn--> pump --> vprop --R-- vcm (bias)
               |                     ^                 ^icp   |   C2
               +--> BBPD --bb_late--> logic -----------+      v
               |     ^                 | coarse fine integ    |
               |     |                 v                      |
               |     |      +------- ring VCO (3 stages) <----+  split varactor on vprop
               |     |      |                     +---------> out buffer --> clk_out
               |     +--fdiv<-- modulus counter /M <-- TSPC /2 <--+
               +--> logic clock (ref_clk)                   ratio
```

## Results

Every figure below comes from the schematic netlists with an estimated wire load on every net, at the three corners of the specification's table. Block and loop figures are transistor runs; the model rows come from the loop model and the noise budget, which take their parameters from block runs made by the model bench at the same corner. Jitter is an estimate from simulated sensitivities (the ring's ISF from charge kicks) and device noise (.noise at frozen bias points), never from a noiseless transient.

| Figure | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| Covered output range (GHz) | 2.70 to 9.61 | 2.13 to 7.55 | 3.18 to 11.57 | 5.0 to 6.5 | vco |
| Least overlap of adjacent bands (%) | 61.5 | 61.9 | 61.0 | at least 30 | vco |
| Kvco max/min over 0.15 to 0.55 V | 1.25 | 1.17 | 1.27 | at most 2.5 | vco |
| Split varactor slope, over single flavour (stretch) | 1.01 (missed) | 1.01 (missed) | 1.01 (missed) | at most 0.6 | vco |
| Output duty error at 6 GHz (%, stretch) | 0.49 | 1.80 | 0.37 | at most 2.5 | vco |
| Drift at fixed codes, -40 to 125 C, worst band (%) | 4.85 | 6.51 | 3.40 | fine range less coarse step, halved (band plan) | vco |
| Margin of the drift rule (%) | 16.6 | 18.0 | 17.6 | at least 0 | vco |
| Spread of the fine bank's carries (codes) | 0.32 | 0.32 | 0.46 | at most 0.5 | vco |
| Divider periods with a wrong count, every ratio | 0 | 0 | 0 | 0 | div |
| Divider headroom over the ring's highest frequency (%) | 95.8 | 96.4 | 95.5 | at least 10 | div |
| Reference spur, worst of 8 seeds (dBc) | -55.2 | -58.7 | -51.8 | at most -33 | pump (run alone) |
| PFD reset pulse, shortest of 8 seeds (ps) | 37.7 | 54.5 | 27.2 | 25 to 60 | pump (run alone) |
| Loop phase error, last ten cycles (ps) | 4.86 | 7.24 | 3.69 | at most 10 | loop |
| Loop starting phase error (ps) | 51.0 | 51.8 | 50.8 | at least 40 | loop |
| Loop count errors | 0 | 0 | 0 | 0 | loop |
| Supply power in lock at 6.0 GHz (mW) | 1.07 | 0.93 | 1.35 | at most 35 at tt | loop |
| Model against transistors, phase step (%) | 10.8 | 15.2 | 13.0 | at most 20 | loop |
| Integrated jitter, 10 kHz to 100 MHz at 6.0 GHz (ps, estimate) | 1.57 | 1.31 | 1.59 | at most 3.0 at slow (stretch 2.5) | model |
| Closed-loop bandwidth after trim, every ratio (MHz) | 9.07 to 10.52 | 9.08 to 10.34 | 9.65 to 9.95 | 7 to 12 | model |
| Closed-loop peaking, every ratio (dB) | 0.46 | 0.59 | 0.34 | at most 1.0 | model |
| Lock from cold start, every ratio (us) | 28.00 | 27.87 | 28.12 | at most 40 | model |
| Loss-of-lock flags through the 10 C/ms ramps | 0 | 0 | 0 | 0 | model |
| Peak phase error between band steps in the ramps (ps) | 3.44 | 4.06 | 2.74 | at most 10 | model |
| Peak phase error at a band step in the ramps (ps) | 7.53 | 14.0 | no band step | at most 25 | model |
| Peak phase error in the ramps with the model's noise on (ps) | 11.4 | 17.0 | 10.6 | at most 25 at slow | model |
| Logic bench failures, calibration failures flagged | 0, 4 | | | 0, at least 1 | logic |
| Output bits unknown after reset | 0 | | | 0 | logic |
| Routed logic: violations, worst slack with a 5% derate (ps) | 0, 19.1 | | | 0, at least 0 | flow |

The table gives the sign-off run of commit f3668b2, made by .ci/run in a clean clone with an empty HOME on 8 cores. That run ended SIGNOFF FAIL after 70.2 minutes and 490.8 CPU-minutes. The pump bench was stopped at its 25-minute limit at every corner, with about 10 CPU-minutes done, while the run's own bench jobs and the flow held the load at 15 to 18, so reference_spur and pfd_reset_shortest had no value. Every other row was met and all four planted faults were caught. The two pump rows come from the pump bench run alone at the same commit with nothing else on the machine (`signoff sim signoff/anktune.toml pump --corner tt,slow,fast -j 3`, 13 minutes and about 13 CPU-minutes a corner), where both are met. The logic rows do not depend on the corner, and the flow's row is the routed logic's extracted layout, whose worst slack is the hold slack at the fast library.

The ring is starved by a PTAT current from the bias cell, whose degeneration is half resistor and half a triode device on vref so that the current does not follow the resistor spread. The drift at fixed codes over -40 to 125 C is 4.8 to 8.9% at tt and the four crossings (make crossings at commit 6503b27, schematic), so a lock at either end tracks to the other in fine steps. The drift rule keeps at least 4.45% of margin at both passives crossings at both ends of the range, and vcm stays between 0.340 and 0.359 V there (project rows drift_margin_* and vcm_*, in the run of the table). The ring was scaled four times for phase noise and draws 0.46 to 0.77 mW. It is the largest jitter source at every corner (1.42 ps at tt, 1.06 ps at slow and 1.46 ps at fast), ahead of the charge pump (0.43 to 0.62 ps), vcm (0.26 to 0.31 ps) and the vtune divider (0.21 to 0.32 ps). The starving bias and its filter resistor give at most 0.11 ps, and the sigma-delta, clocked by the ring divided by 4 (1.25 to 1.63 GHz), 0.06 ps. The jitter row is judged at slow alone, and it and its stretch are met there.

The fine bank has local drivers scaled with each bit's weight, so its carries agree within half a code, and the common step follows every stored-step correction. The loop model draws each band straight in period between its measured ends, which is the shape of the ring's own bands (the vco bench's mid-band drift rows lie within 0.07 code of it), so a carry's step is the same whichever way a ramp crosses it. The fast ramps cross no band step.

The loop bench runs the whole transistor deck (418 transistors in the top with the sigma-delta's divider, in the run of the table) with the control logic co-simulated in Icarus through d_cosim. It finds its own presets at the bias cell's vcm with its own integration setting, starts the accumulator two codes slow of the lock point at the fast gain (KI = 2^-4) and the reference 50 ps ahead of fdiv, and runs 160 ns (40 reference cycles). The logic holds the PFD in reset until the first divided edge. It then fits the loop model's ring inside the deck (frequency at the preset counts and Kvco_p at plus and minus 50 mV) and compares the model's phase step with the deck's, cycle by cycle. The bench runs independent decks side by side, at most three at once, and every corner now starts at a 1.5 ps step ceiling. Run alone, the loop job takes 15.4 minutes and 19.6 CPU minutes at fast (commit 5b1e1bf) and 14.7 minutes and 18.9 CPU minutes at tt (commit 5b8d5c7). In the sign-off run of commit f3668b2 the loop jobs took 33.7 to 37.1 CPU minutes and the model jobs 24.7 to 30.1, beside the rest of the run (table under "CPU of a run").

The model bench measures the bands that the band search and the ramps visit, the per-carry steps, the drift with the bias cell, Kvco_p through the vtune divider, the ring's ISF and device noise and the noise of every other block, and runs the budget (model/budget.py) and the loop model (model/anktune_model.sv with the RTL, in Verilator): cold start at every ratio and six 16.5 ms ramps at N = 20, 24 and 26, with and without noise. The logic goes through the stock OpenROAD flow on ASAP7 (flow/run.sh, the flow bench, `make flow`) inside the sign-off, on every core of the machine, timed at the slow and fast libraries with a 5% derate. Its three rows are met (worst slack 39.9 ps setup at slow and 19.1 ps hold at fast, no violations, flow bench at commit 18d50a3, extracted layout), and the planted layout fault, the fdiv period written in ns, is a fault entry of the sign-off. Its floorplan, constraints and figures are in the note "Logic through the stock flow". Rows not met or not yet measured, budgets missed and the parts not yet built are listed in signoff/pending with their reasons.

Plots are in doc/plots: tuning curves at each corner, the split varactor's averaged capacitance at tt, the lock transients, the phase noise by source at slow, and the routed logic. The datasheet is doc/datasheet.md, the registers doc/registers.md, the design review doc/design_review.rst, and the design notes, one for each failure met, are in doc/notes.

## Running it

The project needs `signoff`, the sign-off command of this machine's flow, which runs the benches over the corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Other tools: ngspice 45 with the ASAP7 BSIM-CMG models under `$PDK_ROOT/asap7`, Icarus Verilog 13 (run inside ngspice through d_cosim), Verilator (the loop model and the logic bench, and lint), Yosys for lint, and Python 3 with the packages in requirements.txt.

The main job, the whole loop on transistors at the typical corner, with its figures:

    make loop

The same loop with a behavioural oscillator and behavioural dividers, fitted to the transistor ring at tt, runs in about 6 CPU minutes:

    make loop-behavioural

The loop model and the noise budget at the slow corner, with the block runs they need (about 13 CPU minutes), and the logic bench around the model:

    make model
    make logic

The vco, div and pump benches at the corner crossings that the specification's ranges allow (slow and cold, fast and hot at low supply, and the passives against the transistors), with tt beside them, outside CI and one crossing at a time (about an hour). bench/crossings.py then writes their figures to doc/crossings.md, which is committed:

    make crossings

The pump bench over 64 mismatch seeds in place of CI's 8, with each seed's pump currents and vcm, and the dividers counting at the ring's highest frequency with mismatch in their own cells, at tt and then at slow, outside CI (about 80 CPU-minutes a corner for the pump bench; `make mismatch MISMATCH_WORKERS=4` took about 140 minutes for both corners beside other runs at commit ca761b2). bench/mismatch.py then writes the spread of each figure at both corners to doc/mismatch.md, which is committed:

    make mismatch

The sign-off's rows twice, with the estimated wire load as it stands and with every wire load doubled, side by side outside CI (about 85 minutes on 8 cores beside other runs). bench/wires.py then writes each row's figure and margin at both loads to doc/wires.md and a short table into the datasheet, both committed:

    make wires

With every wire load doubled (make wires at commit 62c500f, schematic) every row is met except pfd_reset_shortest, whose shortest pulse at slow grows from 54.5 to 69.8 ps against its 60 ps limit. Of the rest, fine_carry_spread loses the largest share of its margin and keeps 0.006 of its 0.04 codes at fast, and the lock row loses 1.0 of its 2.8 ps at slow, the most in picoseconds.

The tests, as CI runs them (measurement tests, RTL benches, the whole `signoff run`, then the pending list):

    make test

### CPU of a run

Every command bench prints its own CPU as the figure `cpu_min`: the user and system minutes of the bench and of every simulator it ran. In a sign-off run it is the last figure in build/signoff/anktune/spec/BENCH/CORNER/command.log, and a fault's own run writes it under build/signoff/anktune/faults/. Each deck, Verilator build and model run also appends a line (run, CPU seconds, wall seconds) to cpu.csv in its corner's folder. `make cpu`, which `make test` runs after the sign-off, prints the table of every bench and fault run from those logs, and .ci/run prints the whole run's wall time and CPU (user plus system) as its last lines.

`.ci/run` in a clean clone of commit 4ec24b7 with an empty HOME, with the flow and its layout fault inside, ended in SIGNOFF PASS (35 of 35 rows, 4 of 4 faults) and took 51.0 minutes on 8 cores and 301.1 CPU-minutes (user plus system), against the 30 minutes and 200 CPU-minutes aimed for. The 64-seed mismatch run shared the machine for most of it at the lowest priority. The flow and its fault took 97 CPU-minutes, the loop bench 57, the model bench 47, the drift rows at the passives crossings 15 and the faults of the other rows 19. The same run of commit f3668b2, with nothing else on the machine, took 70.2 minutes and 490.8 CPU-minutes and failed, because its own load stopped the pump bench at its time limit (section Results). Without the flow, the run at commit 0ce9694 took 31.4 minutes and 177.7 CPU-minutes. The cuts made so far, and what holds the rest, are in the note on CI's CPU and wall time.

### Running a deck by hand

The div and pump benches keep their circuits in plain ngspice decks in bench/ (div_count.sp, pump_dc.sp, pump_search.sp, pump_lock.sp and pump_restart.sp). The values that a bench sets are `.param` lines with defaults, and the Python only picks those values, searches and measures. Every deck includes header.spice and cells.spice, which a signoff sim run leaves in each corner's folder, and the kit's models are loaded by the run's own .spiceinit. A deck therefore runs by hand from such a folder, here after a div run at tt:

    signoff sim signoff/anktune.toml div --corner tt --out build/div
    cd build/div/spec/div/tt
    SPICE_USERINIT_DIR=../../../spice ngspice -b ../../../../../bench/div_count.sp

The bench writes each run's deck into the same folder under the run's name (count_6p5_3.sp, for example), with absolute includes and its own values in place, and that copy can be run again the same way. By hand, the search deck holds the nominal BBPD alone. In the bench, its lanes section gets one lane for each BBPD still under search, and the mismatch seeds' copies of the cell are generated. The bias start section of the dc, lock and restart decks is empty by hand, and the bench fills it with .nodeset lines that start the bias cell from the levels of its own operating point.

## Layout

| Folder | Contents |
|---|---|
| spice/ | one SPICE file a block; ring_vco.sp and anktune.sp join the leaf cells |
| bench/ | the command benches (vco, div, pump, loop, model, noise, device_noise, loop_behavioural, flow), their measurement code, and the decks of the div, pump and device noise benches |
| rtl/ | control logic, integral path and sigma-delta |
| model/ | real-number loop model, its top around the logic, run scripts and the noise budget |
| tb/ | RTL benches, the logic bench around the model, the reset test and the co-simulation harness |
| flow/ | the stock ORFS flow script for the logic, its configuration, SDC and layout plot |
| signoff/ | configuration, the copy of the locked limits, the pending list |
| doc/ | design review, datasheet, design notes, plots |
| tests/ | tests of the measurement code and the budget, with their cases, and the planted faults |
