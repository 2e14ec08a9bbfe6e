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
| Base inverter | nmos_rvt, pmos_rvt, l=40n | 44 and 56 fins |
| Base footer | nmos_rvt at vstn, l=20n | 88 fins |
| Coarse leg, weight w | inverter l=40n, switches at the rails l=20n, the nmos switch being the leg's footer | 12w fins, switches 24w fins |
| Code inverters and leg footer bias | shared by the stages, l=20n | 8 fins |
| vstn filter | 20 kOhm and 10 pF | ideal, scaled |
| Fine bank, bit b | var_unit on every node | 64 x 2^b fins |
| Integral unit k | var_unit on node k mod 3 (22 on p1, 21 on p2 and p3) | 8 fins |
| Split varactor | pmos_rvt and pmos_lvt, gate on vtune, source, drain and well on the node | 80 and 80 fins |
| Divider | vprop to vtune 10 MOhm with 160 fF, vtune to vss 10 MOhm with 141 fF | ideal, scaled |
| Output buffer | four inverters | 3, 7, 24, 72 PMOS fins |

ring_vco holds 139 transistors (45 in the stages, 12 for the codes and the leg footer bias, 12 in the fine bank, 64 in the integral bank, 6 in the split varactors) and out_buffer 8.

The bias cell's PTAT core drives vstn through a 16-fin diode at 114 uA at tt and 25 C. The ring's footers mirror it at 5.5 times per stage for the base and 1.5w times for the leg of weight w.

The divider draws about 18 nA from vprop at vcm, which the pump supplies in lock, and puts about 80 fF in series onto vprop, which belongs in the C2 budget of the loop filter. It settles with a time constant near 1.6 us. The reasons for the divider and the PMOS orientation are in the note on the Kvco collapse.

## Size and phase noise

Every device of the ring, the banks, the varactors, the divider's capacitors and the bias cell's starving mirror are four times the size that sets the frequency. This keeps the frequency, the codes and Kvco in percent nearly where they were, and lowers the ring's phase noise for power. The noise bench (`signoff sim signoff/anktune.toml noise --corner NAME`, schematic, its own estimate with a first-order 9 MHz high-pass from 10 kHz to 100 MHz, at the 6.0 GHz band) gave:

| Ring | tt | slow |
|---|---|---|
| As sized for frequency, 0.13 mW at slow | | -80.5 dBc/Hz at 1 MHz, 1.39 ps |
| Four times the size, 0.47 to 0.60 mW | -84.1 dBc/Hz at 1 MHz, 0.93 ps | -85.5 dBc/Hz at 1 MHz, 0.78 ps |

In the slow run of the four-times ring the code inverters and the leg footer bias devices still had 2 fins, as they only hold static gates. The tt runs failed that bench's check that the two kick sizes give the same ISF (98% of the peak apart), so the tt figures are its estimate without that check. The last edges of the two kicked rings of the four-times run were 0.45 and 0.90 ps behind the unkicked one, in proportion to the kicks. The ring's line in the jitter budget is 1.65 ps at slow. The frequency moves by 17.3 GHz/V of vstn at tt (noise bench), so vstn's noise counts as tuning noise, filtered by the 20 kOhm and 10 pF in ring_vco.

In 4 ns ring runs outside the bench (schematic, 50 fF on clk_out, div2 on p2), clk_out and div2's output swung rail to rail and div2 divided by exactly 2 at the 6.0 GHz band and at the highest code (coarse 7, fine 0, integral 0: 9.68 GHz at tt, 7.60 GHz at slow, 11.22 GHz at fast).

## Results

All figures come from the schematic, in the vco bench (`signoff sim signoff/anktune.toml vco --corner NAME`), one run a corner. Band codes and band figures are at vprop at the bias cell's vcm. Kvco figures are at integral code 32 in the band named.

| Figure | tt | slow | fast |
|---|---|---|---|
| Covered range (GHz) | 2.73 to 9.65 | 2.14 to 7.58 | 3.13 to 11.16 |
| Least overlap of adjacent bands (%) | 61.4 | 61.8 | 61.3 |
| Kvco max/min, 0.15 to 0.55 V | 1.26 | 1.18 | 1.35 |
| Kvco at vcm, 6.0 GHz band (MHz/V) | 478 (4/7) | 429 (6/5) | 579 (3/9) |
| Kvco through the divider, step 0.30 to 0.40 V read 20 ns later (MHz/V) | 494 | 450 | 592 |
| Fine step at the 6.0 GHz band (%) | 1.79 | 2.17 | 1.95 |
| Integral unit at the 6.0 GHz band (MHz) | 4.83 | 5.16 | 4.60 |
| Fine range, fine 0 with integral 0 over fine 15 with integral 63 (%) | 40.0 to 41.6 | 40.9 to 42.4 | 39.3 to 41.0 |
| Drift at fixed codes, -40 to 125 C, worst band a ramp visits (%) | 3.70 | 6.92 | 1.62 |
| Margin of the drift rule (%) | 18.0 | 16.7 | 19.5 |
| Duty error at clk_out (%) | 0.78 | 1.97 | 0.36 |
| Slower 20/80 edge at clk_out into 50 fF (ps) | 13.8 | 21.1 | 9.8 |
| Slope ratio of C_av, split over all-RVT | 1.01 | 1.01 | 1.01 |
| Small-signal C-V slope ratio | 0.88 | 0.92 | 1.01 |
| Ring power at 6.0 GHz (mW) | 0.60 | 0.47 | 0.76 |
| Bench CPU (s) | 426 | 342 | 378 |

| Band chosen (coarse/fine) | 5.0 GHz | 5.5 GHz | 6.0 GHz | 6.5 GHz |
|---|---|---|---|---|
| tt | 2/3 | 3/6 | 4/7 | 5/9 |
| slow | 4/4 | 5/5 | 6/5 | 7/6 |
| fast | 2/11 | 2/6 | 3/9 | 3/4 |

The bench samples rather than maps every band:

- Kvco is swept at nine vprop points in the bands chosen for 5.0, 6.0 and 6.5 GHz, at integral code 32.
- Overlap is taken over each chosen band with its two neighbours, the bands a ramp visits, and fine 7 with fine 8, in every coarse code chosen.
- Coverage uses the two ends of every coarse code (fine 15 with integral 63, fine 0 with integral 0).
- Drift is taken at each target's band and integral count, and at the fine codes that the loop reaches at -40 C and 125 C.

## Against the band plan

| Quantity | Rule | Measured |
|---|---|---|
| Covered range | 4.65 to 7.0 GHz at every corner | met, the slow corner's top at 7.58 GHz |
| Fine step | about 1.5 to 2.5% | 1.8 to 2.2% |
| Integral span | at least two fine steps | about 2.4 fine steps (a fine step of 25 integral codes at tt) |
| Drift | fine range at least the coarse step plus twice the drift | 16.7% to spare or more |
| Kvco at vcm | 300 to 600 MHz/V, max/min at most 2.5 | 429 to 579 MHz/V, 1.35 or less |
| Ring power at 6 GHz | at most 8 mW | 0.76 mW or less |

The coarse steps between neighbouring centres are 22 to 23% from code 0 to 1, 18 to 19% from 1 to 2, about 15% from 2 to 3, and 13.4% or less above (tuning data of the same runs). The targets use coarse 2 and up, where the step to a neighbour is at most 18.6%.

## Unmet

- Slope ratio of C_av (stretch row, 0.6): 1.01 at every corner. With the full 0 to vdd swing the slope of C_av equals the capacitance step at the top of the swing, where both flavours are fully inverted.
