# Ring VCO

The oscillator is a three-stage inverter ring. Every stage has a base inverter and three switched legs of weight 1, 2 and 4 (coarse[2:0]). The pull-down of the base and of every leg goes through its own footer, which mirrors the bias cell's starving current, so the footers set the frequency and its temperature drift (see the note on temperature drift). Every node carries a 4-bit switched-varactor fine bank, a third of the 64-unit integral bank, and a split RVT/LVT varactor that tunes from vprop through a 2:1 divider. Codes are active high at the rails, and every asserted varactor bit adds capacitance, so a higher fine or integral code gives a slower ring.

## Ports

| Subcircuit | Ports |
|---|---|
| ring_vco | vdd vss vprop vstn coarse0..2 fine0..3 integ0..63 p1 p2 p3 |
| ring_stage | vdd vss vstn in out coarse0_b..coarse2_b leg0_bias..leg2_bias |
| var_unit | node ctl (parameter fins, 2 by default) |
| varactor_split | node vprop |
| out_buffer | vdd vss in out |

The top connects out_buffer to p1 and div2 to p2, and the bias cell's vstn to ring_vco. ring_vco inverts the coarse code once for the three stages (coarse_b, for the leg's pmos switch) and passes the filtered vstn to the nmos switches of the legs that are on (legk_bias). We placed no dummy load on p3, because the two loads are small against the banks on every node. ring_vco carries the wire loads of its own nets.

## Structure

| Part | Devices | Size |
|---|---|---|
| Base inverter | nmos_rvt, pmos_rvt, l=40n | 11 and 14 fins |
| Base footer | nmos_rvt at vstn, l=20n | 22 fins |
| Coarse leg, weight w | inverter l=40n, switches at the rails l=20n, the nmos switch being the leg's footer | 3w fins, switches 6w fins |
| Code inverters and leg footer bias | shared by the stages, l=20n | 2 fins |
| vstn filter | 20 kOhm and 10 pF | ideal, scaled |
| Fine bank, bit b | var_unit on every node | 16 x 2^b fins |
| Integral unit k | var_unit on node k mod 3 (22 on p1, 21 on p2 and p3) | 2 fins |
| Split varactor | pmos_rvt and pmos_lvt, gate on vtune, source, drain and well on the node | 20 and 20 fins |
| Divider | vprop to vtune 10 MOhm with 40 fF, vtune to vss 10 MOhm with 34 fF | ideal, scaled |
| Output buffer | four inverters | 3, 7, 24, 72 PMOS fins |

ring_vco holds 139 transistors (45 in the stages, 12 for the codes and the leg footer bias, 12 in the fine bank, 64 in the integral bank, 6 in the split varactors) and out_buffer 8.

The bias cell's PTAT core drives vstn through a 4-fin diode at 28 uA at tt and 25 C. The ring's footers mirror it at 5.5 times per stage for the base and 1.5w times for the leg of weight w.

The divider draws about 18 nA from vprop at vcm, which the pump supplies in lock, and puts about 20 fF in series onto vprop. The reasons for the divider and the PMOS orientation are in the note on the Kvco collapse.

## Results

All figures come from the schematic, in the vco bench (`signoff sim signoff/anktune.toml vco --corner NAME`), one run a corner. Band codes and band figures are at vprop at the bias cell's vcm. Kvco figures are at integral code 32 in the band named.

| Figure | tt | slow | fast |
|---|---|---|---|
| Covered range (GHz) | 2.72 to 9.55 | 2.14 to 7.48 | 3.09 to 11.11 |
| Least overlap of adjacent bands (%) | 61.0 | 59.9 | 62.2 |
| Kvco max/min, 0.15 to 0.55 V | 1.26 | 1.21 | 1.27 |
| Kvco at vcm, 6.0 GHz band (MHz/V) | 474 (4/7) | 425 (6/5) | 573 (3/8) |
| Kvco through the divider, step 0.30 to 0.40 V read 20 ns later (MHz/V) | 482 | 442 | 573 |
| Fine step at the 6.0 GHz band (%) | 2.12 | 2.12 | 2.04 |
| Integral unit at the 6.0 GHz band (MHz) | 4.91 | 5.17 | 4.88 |
| Fine range, fine 0 with integral 0 over fine 15 with integral 63 (%) | 40 to 42 | 41 to 42 | 40 to 42 |
| Drift at fixed codes, -40 to 125 C, worst band a ramp visits (%) | 3.96 | 8.25 | 1.69 |
| Margin of the drift rule (%) | 18.8 | 14.7 | 20.0 |
| Duty error at clk_out (%) | 0.54 | 1.87 | 0.83 |
| Slower 20/80 edge at clk_out into 50 fF (ps) | 13.8 | 21.1 | 9.8 |
| Slope ratio of C_av, split over all-RVT | 1.01 | 1.01 | 1.01 |
| Small-signal C-V slope ratio | 0.88 | 0.92 | 1.01 |
| Ring power at 6.0 GHz (mW) | 0.148 | 0.117 | 0.188 |
| Bench CPU (s) | 357 | 312 | 322 |

| Band chosen (coarse/fine) | 5.0 GHz | 5.5 GHz | 6.0 GHz | 6.5 GHz |
|---|---|---|---|---|
| tt | 3/10 | 3/5 | 4/7 | 5/8 |
| slow | 5/9 | 5/4 | 6/5 | 7/5 |
| fast | 2/10 | 2/5 | 3/8 | 3/4 |

The bench samples rather than maps every band:

- Kvco is swept at nine vprop points in the bands chosen for 5.0, 6.0 and 6.5 GHz, at integral code 32.
- Overlap is taken over each chosen band with its two neighbours, the bands a ramp visits, and fine 7 with fine 8, in every coarse code chosen.
- Coverage uses the two ends of every coarse code (fine 15 with integral 63, fine 0 with integral 0).
- Drift is taken at each target's band and integral count, and at the fine codes that the loop reaches at -40 C and 125 C.

## Against the band plan

| Quantity | Rule | Measured |
|---|---|---|
| Covered range | 4.65 to 7.0 GHz at every corner | met, the slow corner's top at 7.48 GHz |
| Fine step | about 1.5 to 2.5% | 2.0 to 2.1% |
| Integral span | at least two fine steps | about 2.4 fine steps (a fine step of 26 integral codes at tt) |
| Drift | fine range at least the coarse step plus twice the drift | 14.7% to spare or more |
| Kvco at vcm | 300 to 600 MHz/V, max/min at most 2.5 | 425 to 573 MHz/V, 1.27 or less |
| Ring power at 6 GHz | at most 8 mW | 0.19 mW or less |

The coarse steps between neighbouring centres are 22 to 23% from code 0 to 1, 18 to 19% from 1 to 2, 14.5 to 15% from 2 to 3, and 13.7% or less above (tuning data of the same runs). The bands that the targets use start at coarse 2 (fast), where the step to its neighbours is at most 18.8%.

## Unmet

- Slope ratio of C_av (stretch row, 0.6): 1.01 at every corner. With the full 0 to vdd swing the slope of C_av equals the capacitance step at the top of the swing, where both flavours are fully inverted.
