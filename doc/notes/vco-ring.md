# Ring VCO

The oscillator is a three-stage inverter ring. Every stage has a base inverter and three switched legs of weight 1, 2 and 4 (coarse[2:0]), with a lightly starved NMOS footer. Every node carries a 4-bit switched-varactor fine bank, a third of the 64-unit integral bank, and a split RVT/LVT varactor that tunes from vprop through a 2:1 divider. Codes are active high at the rails, and every asserted varactor bit adds capacitance, so a higher fine or integral code gives a slower ring.

## Ports

| Subcircuit | Ports |
|---|---|
| ring_vco | vdd vss vprop vstn coarse0..2 fine0..3 integ0..63 p1 p2 p3 |
| ring_stage | vdd vss vstn in out coarse0 coarse1 coarse2 |
| var_unit | node ctl (parameter fins, 2 by default) |
| varactor_split | node vprop |
| out_buffer | vdd vss in out |

The top connects out_buffer to p1 and div2 to p2. We placed no dummy load on p3, because the two loads are a two-fin and a one-fin inverter against the banks on every node, and the duty error at clk_out stays at or below 1.25% at every corner. ring_vco carries the wire loads of p1, p2, p3 and its divider node vtune.

## Structure

| Part | Devices | Size |
|---|---|---|
| Base inverter | nmos_rvt, pmos_rvt, l=40n | 11 and 14 fins |
| Coarse leg, weight w | inverter l=40n, switches at the rails l=20n | 3w fins, switches 6w fins |
| Footer | nmos_rvt at vstn | 96 fins |
| Fine bank, bit b | var_unit on every node | 16 x 2^b fins |
| Integral unit k | var_unit on node k mod 3 (22 on p1, 21 on p2 and p3) | 2 fins |
| Split varactor | pmos_rvt and pmos_lvt, gate on vtune, source, drain and well on the node | 20 and 20 fins |
| Divider | vprop to vtune 10 MOhm with 40 fF, vtune to vss 10 MOhm with 34 fF | ideal, scaled |
| Output buffer | four inverters | 2, 7, 24, 72 PMOS fins |

ring_vco holds 145 transistors (63 in the stages, 12 in the fine bank, 64 in the integral bank, 6 in the split varactors) and out_buffer 8.

The starving bias is assumed to be the gate of a diode-connected nmos_rvt of 4 fins fed by 40 uA at tt, which is 0.46 V. Our benches build it that way, with the current scaled by 1/res_scale as a resistor reference would scale it. With 96 fins the footer stays in triode. At tt its drop peaked at 55 mV at coarse code 7 in a single ring run outside the bench (schematic).

The divider draws about 18 nA from vprop at vcm, which the pump supplies in lock, and puts about 20 fF in series onto vprop. The reasons for the divider and the PMOS orientation are in the note on the Kvco collapse.

## Results

All figures come from the schematic, in the vco bench (`signoff sim signoff/anktune.toml vco --corner NAME`), one run a corner. Band codes are at vprop = vcm = 0.35 V.

| Figure | tt | slow | fast |
|---|---|---|---|
| Covered range (GHz) | 3.46 to 10.41 | 2.49 to 7.60 | 4.66 to 14.12 |
| Least overlap of adjacent bands (%) | 57.2 | 59.1 | 57.7 |
| Kvco max/min, 0.15 to 0.55 V | 1.27 | 1.17 | 1.33 |
| Kvco at vcm, 6.0 GHz band (MHz/V) | 432 | 417 | 544 |
| Fine step at the 6.0 GHz band (%) | 2.03 | 2.09 | 2.48 |
| Integral unit at the 6.0 GHz band (MHz) | 4.94 | 5.13 | 5.90 |
| Duty error at clk_out (%) | 0.36 | 1.25 | 1.14 |
| Slower 20/80 edge at clk_out into 50 fF (ps) | 13.8 | 21.1 | 9.8 |
| Drift at fixed codes to the far temperature (%) | +11.1 / -10.1 | +19.8 | -20.5 |
| Slope ratio of C_av, split over all-RVT | 1.01 | 1.01 | 1.01 |
| Small-signal C-V slope ratio | 0.88 | 0.92 | 1.01 |
| Ring power at 6.0 GHz (mW) | 0.155 | 0.121 | 0.179 |
| Bench CPU (s) | 280 | 267 | 324 |

| Band chosen (coarse/fine) | 5.0 GHz | 5.5 GHz | 6.0 GHz | 6.5 GHz |
|---|---|---|---|---|
| tt | 1/5 | 2/7 | 3/8 | 3/5 |
| slow | 4/7 | 5/7 | 6/6 | 7/6 |
| fast | 0/13 | 0/8 | 0/4 | 1/7 |

The bench samples rather than maps every band:

- Kvco is swept at nine vprop points in the bands chosen for 5.0, 6.0 and 6.5 GHz, at integral code 32.
- Overlap is taken over each chosen band with its two neighbours, and fine 7 with fine 8, in every coarse code chosen (14 bands at tt).
- Coverage uses the two ends of every coarse code (fine 15 with integral 63, fine 0 with integral 0).

With the wire load doubled (wire_ff = 0.30) the ring at coarse 3, fine 9, integral 32 ran 0.43% slower at tt, in one pair of ring runs outside the bench (schematic).

## Against the band plan

| Quantity | Budget | Measured |
|---|---|---|
| Covered range | 4.75 to 6.85 GHz, better 4.65 to 7.0 | met at every corner |
| Fine step | about 1.7% | 2.0 to 2.5% |
| Integral unit | about 0.053% | 0.082 to 0.098% |
| Integral span | at least two fine steps | about 2.5 fine steps |
| Coarse step | at most 14% | 16 to 18% from code 0 to 1, 14 to 15% from 1 to 2, 12.3% or less above |
| Drift at fixed codes | at most 6% | 10 to 21% |
| Kvco at vcm | 300 to 600 MHz/V | 417 to 544 MHz/V |
| Ring power at 6 GHz | at most 8 mW | 0.18 mW or less |

The coarse steps are ratios of the coarse ends in the bench's tuning data. The integral unit is two fins, the smallest size that keeps the span above two fine steps with this fine step. The drift is far beyond the budget, as the note on temperature drift explains, and the coarse step exceeds it at codes 0 and 1, which the fast corner uses for 5.0 to 6.5 GHz.

## Unmet

- Slope ratio of C_av (stretch row, 0.6): 1.01 at every corner. With the full 0 to vdd swing the slope of C_av equals the capacitance step at the top of the swing, where both flavours are fully inverted.
- Drift at fixed codes (band plan, 6%): 19.8% at slow and -20.5% at fast.
- Coarse step (band plan, 14%): up to 17.5% from code 0 to 1 and 14.9% from 1 to 2.
