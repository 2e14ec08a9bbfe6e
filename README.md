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

RESULTS_TABLE

Every figure above comes from a simulation of the schematic netlists in ngspice (no layout is drawn on this kit), in the run named beside it. Rows not met or not yet measured, and the parts not yet built, are listed in signoff/pending with their reasons.

## Running it

The project needs `signoff`, the sign-off command of this machine's flow, which runs the benches over the corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Other tools: ngspice 45 with the ASAP7 BSIM-CMG models under `$PDK_ROOT/asap7`, Icarus Verilog 13 (run inside ngspice through d_cosim), Verilator and Yosys for lint, and Python 3 with the packages in requirements.txt.

The main job, the whole loop on transistors at the typical corner, with its figures:

    make loop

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
