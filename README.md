# anktune

anktune is a 5.0 to 6.5 GHz hybrid PLL on ASAP7 that clocks the half-rate transmitter of a 10 to 13 Gb/s serial link (12 Gb/s nominal). It multiplies a 250 MHz reference by N = 20 to 26. The proportional path is analog: a tri-state PFD and a trimmed charge pump drive a resistor, and that node (vprop) tunes a split varactor on every ring node, with half its fins regular-threshold and half low-threshold. The integral path is digital: a StrongARM bang-bang detector feeds an accumulator whose integer part switches a 64-unit varactor bank and whose fraction is dithered by a first-order sigma-delta. Coarse bands come from inverter legs and fine bands from a 4-bit varactor bank.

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

Figures from the signoff run of commit bc5fb50 in CI, on the schematic netlists. Each bench runs at every corner of the specification's table.

| Figure | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| Covered output range (GHz) | 3.46 to 10.41 | 2.49 to 7.60 | 4.66 to 14.12 | 5.0 to 6.5 | vco |
| Least overlap of adjacent bands (%) | 57.2 | 59.1 | 57.7 | at least 30 | vco |
| Kvco max/min over 0.15 to 0.55 V | 1.27 | 1.17 | 1.33 | at most 2.5 | vco |
| Kvco at vcm, 6 GHz band (MHz/V) | 432 | 417 | 544 | 300 to 600 (budget) | vco |
| Split varactor slope, over single flavour (stretch) | 1.01 | 1.01 | 1.01 | at most 0.6 | vco |
| Output duty error at 6 GHz (%, stretch) | 0.36 | 1.25 | 1.14 | at most 2.5 | vco |
| Drift at fixed codes, -40 to 125 C (%) | +11.1 / -10.1 | +19.8 | -20.5 | 6 (budget) | vco |
| Divider count errors | 0 | 0 | 0 | 0 | div |
| Divider headroom over the ring's top (%) | 95.7 | 96.4 | 95.2 | at least 10 | div |
| Reference spur, worst of 8 seeds (dBc) | -54.3 | -55.9 | -53.0 | at most -33 | pump |
| Loop phase error, last ten cycles (ps) | 5.97 | 6.61 | 90.3 (missed) | at most 10 | loop |
| Loop starting phase error (ps) | 51.1 | 51.8 | 59.0 | at least 40 | loop |
| Loop count errors | 0 | 0 | 0 | 0 | loop |
| Supply power in lock at 6.0 GHz (mW) | 0.56 | 0.47 | 0.71 | at most 35 at tt | loop |
| Output bits unknown after reset | 0 | | | 0 | logic |

The loop bench runs the whole transistor deck (379 transistors) with the integral path co-simulated in Icarus through d_cosim. It finds its own presets at the bias cell's vcm, starts the accumulator two codes slow of the lock point at the fast gain (KI = 2^-4) and the reference 50 ps ahead of fdiv, and runs 200 ns. At tt the accumulator moved from 39.73 to 38.26 codes against a found lock point of 37.73, and the run took 12 CPU minutes. At the fast corner the deck lost its time step at a reference edge and was run again with Gear integration, whose ring runs at another frequency than the presets found with trap. That loop ended 80 ps off, and the row stands on the pending list. The whole CI run took 27 minutes on 8 cores.

Model rows (jitter, bandwidth, peaking, cold start, temperature ramps, agreement with the transistors), the logic bench around the model and the flow are not built yet, and stand on the pending list.

No layout is drawn on this kit, so every figure comes from the schematic with an estimated wire load on every net. Rows not met or not yet measured, budgets missed and the parts not yet built are listed in signoff/pending with their reasons. Plots are in doc/plots: tuning curves at each corner from the vco bench, and the lock transients at tt and slow from the run above. The datasheet is doc/datasheet.md, the design review doc/design_review.rst, and the design notes, one for each failure met, are in doc/notes.

## Running it

The project needs `signoff`, the sign-off command of this machine's flow, which runs the benches over the corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Other tools: ngspice 45 with the ASAP7 BSIM-CMG models under `$PDK_ROOT/asap7`, Icarus Verilog 13 (run inside ngspice through d_cosim), Verilator and Yosys for lint, and Python 3 with the packages in requirements.txt.

The main job, the whole loop on transistors at the typical corner, with its figures:

    make loop

The same loop with a behavioural oscillator and behavioural dividers, fitted to the transistor ring at tt, runs in about 6 CPU minutes:

    make loop-behavioural

The tests, as CI runs them (measurement tests, RTL benches, the whole `signoff run`, then the pending list):

    make test

## Layout

| Folder | Contents |
|---|---|
| spice/ | one SPICE file a block; ring_vco.sp and anktune.sp join the leaf cells |
| bench/ | the command benches (vco, div, pump, loop, loop_behavioural) and their measurement code |
| rtl/ | control logic and integral path |
| tb/ | RTL benches, the reset test and the co-simulation harness |
| signoff/ | configuration, the copy of the locked limits, the pending list |
| doc/ | design review, datasheet, design notes, plots |
| tests/ | tests of the measurement code, with their cases |
