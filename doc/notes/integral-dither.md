# Integral path: the dither on the ring over 4

The accumulator's fraction was dithered onto one integral unit by a first-order sigma-delta at the 250 MHz reference. That leaves a phase sawtooth of one unit over one reference period, U T / f0 = 3.9 ps from peak to peak at 6 GHz with the largest unit (5.9 MHz), and the budget's sigma_delta line read 0.77 to 0.81 ps against the integral path's 0.5 ps (R3-7). The sigma-delta now runs on the ring divided by 4, which cuts the sawtooth by the ratio of the periods and spreads its noise over a band wider by the same ratio.

## Choice

The line is white phase of variance (2 pi U Td)^2 / 12 up to 1 / (2 Td), so its jitter in the 10 kHz to 100 MHz band grows as U Td^1.5, with Td the dither period.

| Remedy | Td at 6 GHz | Sawtooth, peak to peak (ps) | Line at 5.9 MHz, open (ps) | Cost |
|---|---|---|---|---|
| None, the 250 MHz reference | 4 ns | 3.9 | 1.0 | |
| Half-size unit at the reference | 4 ns | 2.0 | 0.5 | a 65th varactor unit, new ports on ring_vco and a second sigma-delta |
| Ring over 4 | 0.67 ns | 0.66 | 0.069 | one TSPC /2 cell on the divider's output and about 100 flops on the new clock |
| Ring over 2 | 0.33 ns | 0.33 | 0.024 | logic at up to 3.5 GHz, which the standard cells do not close at slow |

The half-size unit alone would leave the line at the 0.5 ps limit with no margin. The ring over 4 needs no new varactor and no new tap on the ring: a second div2 cell takes the first one's output (half), so the ring's loads, and with them every band the vco bench measures, stay as they were. The dither clock is N x 62.5 MHz, 1.25 to 1.63 GHz at N = 20 to 26, and the flow's SDC times it at 570 ps, the ring at 7.0 GHz over 4. The tracking gain stays at KI = 2^-11.

A first-order sigma-delta with a steady fraction F makes a tone at F / Td rather than white noise. Where that tone falls inside the jitter band and above the loop's bandwidth, the sawtooth passes whole, and its rms, U Td / (sqrt(12) f0), is the bound on this line: 0.19 ps at 6 GHz with a 5.9 MHz unit, against 1.1 ps at the reference. The white line is the one the budget prints.

## Crossing

The fine code, the accumulator and the thermometer code of its integer part are registered on the falling edge of ref_clk, and a flag toggles on the same edge. The flag passes two flops on the dither clock, and the codes are taken on the next dither edge, two to three dither periods after they changed (1.2 to 2.4 ns). The latest load comes when the first flop just misses the flag. The codes hold for a reference period, so they are taken while still as long as three dither periods fit in one: the dither clock must be above 0.75 GHz (the ring above 3 GHz) wherever the codes move. The band search visits slower bands, but it holds the integral code at 32, and the fine code still while the coarse code moves, and calibration and tracking run in bands near the target, above 4.6 GHz. The SDC bounds the paths from ref_clk to the dither flops by one dither period and drops their hold check.

The fine code crosses with the accumulator. A first cut crossed the accumulator alone and left the fine code on ref_clk, so a band step would have met its preload two to three dither periods late: with a fine step of about 2% (120 MHz at 6 GHz) for 1.7 ns, about 34 ps of phase at every band step, against the 25 ps of ramp_step_error. The bank outputs are therefore registered on the dither clock, fine code, integer part and dithered unit together. The coarse code stays on ref_clk, since it moves only while the loop is open.

The dither cell is held by div_rst with the other dividers, so it starts in a known phase to fdiv, and the dither clock stops while the dividers are held. The banks then keep their codes, and presets written while idle reach them on the third dither edge after the release. The sequencer writes its codes for the band search before it releases the dividers, and every count waits at least four reference cycles after a code change.

The bank codes now change two to three dither periods after the falling edge, which lies near the next rising edge, where the PFD and the BBPD compare, and the dithered unit switches on any dither edge. Its step moves the phase continuously, by one unit's frequency over the time left to the compare edge. The loop deck runs the dither cell and the logic on it, so a kick that the switching couples into the ring or the detectors would show there.

## Prepared codes

The dither domain does no decode and no integer add (R4-1). The reference domain decodes the integer part n into a 64-bit thermometer code on the same falling edge as the accumulator. The n + 1 code is the n code shifted up by one unit with the lowest unit on, so at n = 63 a carry turns all 64 units on, as the single add did. The bank flops take n or n + 1 by the residue's carry.

| Register | Bits | Clock | Contents |
|---|---|---|---|
| units | 64 | ref_clk, falling edge | thermometer code of the accumulator's integer part |
| flag_meta, flag_sync, flag_seen | 3 | dither | the code flag's synchronizer and its last value |
| fraction_held, units_held | 12, 64 | dither | the fraction and the n code of the last load |
| held, loaded | 18 each | dither | the residue's next state with the held fraction and with the incoming one |
| fine_bank, integ | 4, 64 | dither | bank outputs |

The residue is added in 2-bit segments, and a segment's carry enters the next one on the following dither edge, because no 12-bit carry chain fits the dither clock in the stock flow (note on the 12-bit residue add). Both possible next states are kept one edge ahead. held steps the residue with the held fraction and loaded steps it with the incoming one, so the carry that picks n or n + 1 comes from a flop, and a load applies the new fraction on the edge that takes its codes. loaded samples the incoming fraction on every edge and is taken only on a load, one edge after the sample, which is a dither period or more after the fraction changed. That is the one dither period the SDC allows on the crossing. Every flop on the dither clock keeps its asynchronous reset, with the reset codes of fine 8 and 32 units (R4-22).

The segments count every carry once but can bring a unit up to five dither periods late. Two comparisons, run by hand and not kept in the repository, measured what that costs:

- The sigma_delta of 0989838 and the segmented one of e51f14c (SEGMENT_BITS set to 2 and 3) side by side in Icarus, with random codes loaded every 2.7 to 5 ns on a 666 ps dither clock, over 1,156,020 dither edges. The fine bank was the same at every edge. The integral bank differed on 19% of the edges with 2-bit segments (9% with 3-bit ones), never by more than one unit, the running sums of units never drew more than one unit apart, and the totals were equal.
- The integrated phase error of the first-order loop over 45 fractions in Python, 20,000 steps each: rms 0.2877 of a unit period against 0.2876 for the single add, and a worst peak to peak 6.5% larger (1.6% with 3-bit segments).

The model and the budget's sigma_delta line keep the single add's count, which the first comparison puts within one unit period of the logic at every edge.

## Timing on the dither clock

The flow at 39d9118 gave -812.8 ps at slow, on a path from the flag through the 12-bit add, the units add and the decode into integ[48]. The flow has not run since. We estimated the logic by hand instead: integral_path alone through yosys with the stock flow's synthesis steps (the Kogge-Stone carry map, extract_fa and the asap7 adder map, abc with the flow's speed script at -D 4000), then OpenSTA on the RVT slow libraries with the SDC's clocks, derates and crossing. Clocks are ideal, there are no wires and no repair, and the inputs of integral_path other than bb_late arrive 500 ps after the rising edge. The scripts are not in the repository.

| Slack at slow (ps) | 0989838 at 570 ps | 5dd3a26 at 570 ps | 5dd3a26 at 360 ps |
|---|---|---|---|
| Inside the dither domain | -770.7 | +144.9 | -65.1 |
| From ref_clk into the dither domain | -607.5 | +129.4 | -80.6 |
| bb_late to the falling edge | +728.2 | +590.3 | |
| Flops in integral_path | 127 | 271 | |

The estimate of the old design lands 42 ps short of the flow's figure, so we read it as a fair guide for carry chains and a pessimistic one for high fanout, which the flow's repair buffers. At 360 ps the worst paths are the load select's fanout (about 190 flops) and the fraction's step on the crossing. The dither period therefore stays at 570 ps, and the SDC says what runs during the band search and how it is held. The crossing has to stay at 570 ps even if the domain is later timed faster, since loaded samples the fraction one dither period after it changes. The codes move only while the loop runs, at 7.0 GHz or below.

The prepared codes cost 144 flops in integral_path: the units register on ref_clk, the held n code, the held fraction and the second next state.

## Model and budget

The loop model runs the logic's reference-domain part and no dither clock. It takes the fine code and the accumulator on the third dither edge after each falling edge (ring cycles counted modulo 4) and holds, until the next load, the integer part plus c / D units, where c = floor((r + D F) / 4096) is the count of the D dither periods to the next load that the logic's 12-bit sigma-delta turns the unit on, with its residue r carried from load to load. The phase is then exact at every load. The pattern within the D periods is left out, at most one unit for one dither period, 0.66 ps at 6 GHz, which the budget's line carries. tests/test_model.py checks the count on a fitted ring at N = 24: a fraction of 1/4 holds the lock with no static error and alternates the phase by U T / 12 each cycle, 1/2 turns the unit on for three of six periods with no alternation, and a fraction half a unit off the lock holds the static error that the proportional path needs.

The budget's sigma_delta line takes Td = 4 / (N f_ref) and the measured unit, scaled with N as the loop's unit is. The dither cell's own jitter moves only the unit's on-time, by the unit times the edge's jitter (under 1 fs of phase at 6 GHz for 1 ps), so it is no line of the budget. The integral path's latency in the linear loop grows from one reference period to one period and 2.5 dither periods (5.7 ns at 6 GHz).

## Results of the move to the ring over 4

The model rows come from the loop model and the noise budget, with the block figures of the model bench's own schematic runs at each corner. The runs before the change are `signoff sim signoff/anktune.toml model --corner C --out build/dither_before_model_C -j 2` at commit baf8885, in a clone of it. The runs after it are the same command with build/dither_model_C at commit 32df4a0 for slow and fast, and at c4cf16c for tt, which adds only the logic's reset values that the bench overwrites.

| Figure | slow before | slow after | tt before | tt after | fast before | fast after | Limit |
|---|---|---|---|---|---|---|---|
| Sigma-delta line, jitter_sigma_delta_ps | 0.770 | 0.057 | 0.814 | 0.060 | 0.792 | 0.058 | 0.5 (budget line) |
| Integrated jitter, jitter_ps (estimate) | 1.802 | 1.620 | 3.754 | 3.661 | 7.690 | 7.651 | 3.0 at slow |
| BBPD's linearising sigma (ps) | 1.92 | 1.72 | 3.79 | 3.68 | 7.70 | 7.66 | |
| Closed-loop bandwidth, every ratio (MHz) | 9.57 to 9.88 | 9.57 to 9.90 | 9.74 to 9.90 | 9.73 to 9.89 | 9.40 to 10.84 | 9.40 to 10.83 | 7 to 12 |
| Peaking (dB) | 0.40 | 0.44 | 0.19 | 0.19 | 0.08 | 0.08 | 1.0 |
| Cold start, every ratio (us) | 27.73 | 27.73 | 27.86 | 27.86 | 28.11 | 28.11 | 40 |
| Ramps, peak error between band steps (ps) | 6.80 | 4.05 | 6.25 | 3.42 | 5.61 | 2.71 | 10 |
| Ramps, peak error at a band step (ps) | 29.11 | 28.42 | 17.56 | 16.62 | no step | no step | 25 |
| Ramps, loss-of-lock flags | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Noisy ramps, peak error (ps) | 35.4 | 34.9 | 38.2 | 38.1 | 86.7 | 86.9 | |

The line now holds its 0.5 ps with a factor of eight to spare at every corner, with the measured units of 4.59 (slow), 4.85 (tt) and 4.72 MHz (fast), and the tonal bound at those units is 0.16 ps. The ramps' peak error between band steps fell by 2.8 to 2.9 ps at every corner. The error at a band step at slow stayed missed in these runs, because the model then drew each band straight in frequency (note "Loop model: bands straight in period"). Peaking at slow rose by 0.04 dB; the integral latency is longer and the linearising sigma smaller, and we have not separated the two.

The loop bench at tt (`ANKTUNE_WORKERS=2 signoff sim signoff/anktune.toml loop --corner tt --out build/dither_loop_tt -j 2`, schematic) runs the dither cell in the deck, loaded by a kit inverter (INVx2) as the input of the logic's clock tree, and the logic on its clock through d_cosim. Before the change the same bench ran at commit baf8885 (build/dither_before_loop_tt, in the clone).

| Figure | tt before | tt after | Limit |
|---|---|---|---|
| Peak phase error over the last ten cycles (ps) | 5.55 | 5.40 | 10 |
| Starting phase error (ps) | 51.0 | 51.0 | at least 40 |
| Count errors | 0 | 0 | 0 |
| Model against transistors, phase step (%) | 7.68 | 8.77 | 20 |
| Supply power in lock (mW) | 1.067 | 1.075 | 35 |
| Transistors in the top | 395 | 413 | |
| CPU of the job (min) | 16.5 | 18.4 | |

The dither cell adds 18 transistors, 8 uW and two CPU minutes. In both runs the largest difference between model and deck falls at the fourth record of the settling, 4.4 ps before and 5.1 ps after. We have not looked further into that point.

The logic bench (`bash tb/build.sh logic`, at 32df4a0 and again at c4cf16c) gives failures = 0, cal_fail_cases = 3 and trim_error_pct = 3.816, and the reset test unknown_outputs = 0. The unit bench of integral_path checks the crossing: a fraction of k/4 turns the unit on for 16 k of 64 dither periods, a carry into the integer part never shows the old fraction's unit, a new code reaches the banks on the third dither edge, the fine bank and the integral bank change on the same edge, and the banks hold while the dither clock is held. Yosys reads and maps the logic (read_slang, synth, check -assert) to 124 rising-edge flops, 24 of them the fdiv count and 100 on the dither clock, where the fine bank's output flops also hold its code.

## Results of the prepared codes

The model bench runs the logic's reference-domain part and no dither clock, so it sees the prepared codes only through the units register. At slow (`ANKTUNE_WORKERS=2 signoff sim signoff/anktune.toml model --corner slow --out build/dither_model_slow -j 2`, schematic block figures) its rows are the same to the last printed digit, since its seeds are fixed. The run before is the same command at 0989838, in a copy of that commit, with build/model_slow.

| Figure | slow, 0989838 | slow, 179ab92 | Limit |
|---|---|---|---|
| Sigma-delta line, jitter_sigma_delta_ps | 0.0565 | 0.0565 | 0.5 (budget line) |
| Integrated jitter, jitter_ps (estimate) | 1.2926 | 1.2926 | 3.0 |
| Ramps, peak error between band steps, ramp_error (ps) | 4.04 | 4.04 | 10 |
| Ramps, peak error at a band step, ramp_step_error (ps) | 13.966 | 13.966 | 25 |
| Noisy ramps, peak error, ramp_noise_peak (ps) | 18.788 | 18.788 | 25 |
| CPU of the job (min) | 12.62 | 12.82 | |

The loop bench at tt (`ANKTUNE_WORKERS=2 signoff sim signoff/anktune.toml loop --corner tt --out build/dither_loop_tt -j 2`, schematic) runs the logic through d_cosim on the dither clock of the deck, so it is the one bench in which the prepared codes and the segmented residue drive the banks. The run after is at 179ab92. The run before is the same command at 0989838, in the copy, with build/loop_tt.

| Figure | tt, 0989838 | tt, 179ab92 | Limit |
|---|---|---|---|
| Peak phase error over the last ten cycles (ps) | 5.28 | 5.18 | 10 |
| Starting phase error (ps) | 51.0 | 51.0 | at least 40 |
| Count errors | 0 | 0 | 0 |
| Model against transistors, phase step (%) | 9.30 | 8.45 | 20 |
| Supply power in lock (mW) | 1.073 | 1.073 | 35 |
| Transistors in the top | 417 | 417 | |
| CPU of the job (min) | 16.8 | 17.4 | |

The logic drives the same codes in both runs except for the dither's pattern, which the segments shift by a few dither periods. The peak phase error moved by 0.09 ps and the agreement by 0.84 points, both down. We have not run other seeds to tell that from the run's own spread.

The logic bench (`signoff sim signoff/anktune.toml logic --corner tt -j 1`) gives failures = 0, cal_fail_cases = 3, trim_error_pct = 6.373 and unknown_outputs = 0 at 179ab92, the same as at 0989838. The unit bench of integral_path (`bash tb/build.sh unit`, 0eace31) gives 41 passed, 0 failed and one listed miss. Its new cases are these:

- A climb at KI = 2^-3 through two band steps, then 300 random decisions at KI = 2^-5. At each of 4,565 dither edges the banks show the fine code and the integer part of one of the last two reference cycles, with n or n + 1 units, and both band steps move the fine bank and the integral bank on the same dither edge.
- Over 8192 dither periods the fractions 1, 1234, 2049 and 4095 (of 4096) turn the unit on 2, 2468, 4098 and 8190 times, each within 1/4096 of a unit of the fraction.

Three planted faults, applied by hand to copies of the module at e51f14c and not kept, each failed these cases: the fine bank one dither edge late, an n + 1 code of n + 2, and a carry forced by the residue's lowest bit.

## Found while building it

The unit bench of anktune_ctrl checks that a band step under drift corrects the crossed carry's step toward the behavioural loop's. With the dither on the ring over 4 the step measurement came to within 0.03 code of the loop's 24.8 codes (24.771, against 24.663 with the reference dither), below what one correction resolves, and the corrected step ended 0.002 code further away. The case now writes the crossed carry half a code off before the drift, and the correction brings it from 25.300 to 25.049 codes.

## What is left

- The flow ran with the dither clock at 39d9118 (-812.8 ps at slow, before the prepared codes) and has not run since, so the slack figures above are estimates from a unit synthesis.
- The dither domain does not meet 360 ps in the estimate (-65 ps inside it, -81 ps on the crossing, before repair), so it is timed at 570 ps, and the band search relies on the codes held at fine 8, code 32 and fraction 0. Logic that runs during the search, such as a watchdog on the dither clock, needs its own constraint at 360 ps.
- The bank outputs' constraint of half a dither period was not estimated, since it depends on the clock tree's latency.
- The unit bench's case of a carry into the integer part (from 21 - 1/64 to 21.0 units) shows the old fraction's unit on 1 of 12 dither edges after the load, because a segment's carry reaches the unit up to five edges late. It stays in the bench as a listed miss, beside a check that the unit shows for one dither period at most.
- The div bench, and the divider figures that the model bench takes from it, do not load half with the dither cell's tap inverter (2 of about 51 fins on that node). The loop deck has it.
- The behavioural loop deck has a behavioural dither clock, the oscillator's phase over 4, but has not been run since.
- The loop bench ran at tt alone. The slow and fast corners of the loop deck have not run with the dither cell.
