# Logic: the step of an up-crossing (tried on branch bend, not kept)

The bend described here was built and run on the branch bend (commits be863ec to e376d1a) and then taken out of the logic again, because the ring's measured bands do not have the shape it corrects (section What is left). The logic on main keeps one stored step for both directions.

## Cause

Through the 10 C/ms ramps the model bench reached 29.1 ps of phase error at a band step at slow and 17.6 ps at tt, against the 25 ps of ramp_step_error. The loop model draws each band straight in frequency between its measured ends at integral codes 0 and 63, f = F_k - a u_k in fine band k. The unit scales with the square of the frequency, so the band above a carry has a unit smaller by rho = u_k / u_k+1, about 1 + 2 s g with g = unit_count / 64512. In such bands the two directions of a carry need different steps:

- a down-crossing at code 0 needs s_down = (F_k - F_k+1) / u_k,
- an up-crossing at code 64 needs s_up = s_down - (rho - 1)(64 - s_down), about 1.5 codes less,
- the step measurement at one frequency reads s_down less (1 - 1/rho) times the accumulator of the higher fine code.

The logic kept one stored step for both directions. A ramp that crossed a carry after the step had been measured or corrected the other way missed by up to 1.6 codes, and each code costs about 50 ps of phase at a step. The cold ramps, which cross downward after the unjudged move to -40 C has corrected the steps upward, gave the 29.1 ps.

## The bend

Every stored step was made the down-crossing step s. An underflow adds s, and an overflow takes off s less the bend 2 s (64 - s) unit_count / 64512. The bend is a two-stage registered product in rtl/step_bend.sv, so no multiplier lies in the accumulator's path, and it follows a new fine code or stored step three cycles late. Calibration converts its reading to s by adding (1 - 1/rho) a, with a the accumulator of the higher fine code, in two passes through the same product. A correction after a crossing moves the stored step by the error found in either direction, because after an up-crossing the bend added back cancels the bend taken off.

The model carried a band that the vco bench did not measure from its neighbour with the neighbour's own unit, so the test parameter files of the logic bench had no bend at all. A carried band now takes a unit scaled with the square of its centre frequency, and the carry's step is the distance of the two bands at integral code 0 over their mean unit, as the vco bench measures it. The logic bench judges every stored step against the model's down-crossing step.

## Results

Every figure below comes from the loop model and the noise budget, with the block parameters of the model bench's own schematic runs at each corner. The runs after the fix are `signoff sim signoff/anktune.toml model --corner slow --out build/bend_slow` at commit fcc514a, and the same at tt and fast at e376d1a, which changes only a note. The runs before it are `python3 -m model.run all` with the logic and model of commit d368215, on the parameter files that those runs wrote. The trims that the logic chose are the same in both, so jitter, bandwidth and peaking are the same.

| Figure | slow before | slow after | tt before | tt after | fast before | fast after | Limit |
|---|---|---|---|---|---|---|---|
| Peak phase error at a band step in the ramps (ps) | 29.11 | 13.19 | 17.56 | 9.29 | no step | no step | at most 25 |
| Peak phase error between band steps in the ramps (ps) | 6.80 | 6.80 | 6.25 | 6.20 | 5.61 | 5.61 | at most 10 |
| Loss-of-lock flags through the ramps | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Lock from cold start, every ratio (us) | 27.73 | 27.76 | 27.86 | 28.01 | 28.11 | 28.14 | at most 40 |
| Integrated jitter, 10 kHz to 100 MHz (ps, estimate) | 1.80 | 1.80 | 3.75 | 3.75 | 7.69 | 7.69 | at most 3.0 at slow |
| Closed-loop bandwidth, every ratio (MHz) | 9.57 to 9.88 | 9.57 to 9.88 | 9.74 to 9.90 | 9.74 to 9.90 | 9.40 to 10.84 | 9.40 to 10.84 | 7 to 12 |
| Closed-loop peaking (dB) | 0.40 | 0.40 | 0.19 | 0.19 | 0.08 | 0.08 | at most 1.0 |

The cold ramps at slow fell from 23.7 to 29.1 ps to 4.9 ps. The hot ramps, which cross upward from the calibration, rose from 6.4 to 11.1 ps to 8.4 to 13.2 ps. The bend takes g from the unit count of the calibration band, and g falls with the frequency by about 1.6% a fine code, so in the model's bands of coarse 7 at slow, with the unit count of 53 that the N = 26 runs measured, the bend is 0.13 to 0.23 code too large at fine 10 to 14. The conversion adds seven cycles to the step measurement, and the lock came 7 cycles later at slow and fast and 39 cycles later at tt. In the logic bench (tb/build.sh logic) the stored steps agree with the model's down-crossing steps within 0.07 code, failures = 0 and cal_fail_cases = 3. The unit bench checks the bent step against 2 s (64 - s) g and against the behavioural loop's own up-crossing step, and tests/test_step_bend.py checks the RTL's rounding against its Python model.

## What is left

The bend corrects the shape that the model gives each band, and the ring's bands do not have that shape. The vco bench measures drift rows at integral codes between 19 and 43 as well as at 0 and 63. At the corner temperature those rows lie 0.6 to 1.0 codes below the straight line in frequency between the band's ends, and within 0.09 code of a line straight in period, at every corner (blocks.json of the three runs above, schematic). That is the shape of a ring whose period grows with the capacitance switched on. Between bands straight in period the step is the same in both directions: the down and up steps of the measured carries differ by -0.05 to 0.09 code, against 1.4 to 1.7 codes between bands straight in frequency.

We reran the model-only runs above with the band drawn straight in period, by one changed line in update_base of model/anktune_model.sv that was not committed:

| Peak phase error at a band step (ps, model) | slow | tt |
|---|---|---|
| Bands straight in frequency, stored step for both directions (d368215) | 29.11 | 17.56 |
| Bands straight in frequency, bent step (fcc514a) | 13.19 | 9.29 |
| Bands straight in period, stored step for both directions (d368215) | 14.92 | 7.62 |
| Bands straight in period, bent step (fcc514a) | 35.31 | 31.20 |

Either pair meets the row, but the ring's measured shape supports the bands straight in period and no bend. With the bend, a ring shaped as measured would miss by about 1.5 codes at every reversal, as the logic without it does in the present model. Drawing the model's bands straight in period (update_base and the Python band table's preset) and taking the bend out of the logic is the change that the measurements point to. It was not made here, and the bend was reverted so that the logic does not carry a correction that the ring contradicts.

The model's bands were drawn straight in period afterwards, with no bend in the logic, and the model bench then gave 14.9 ps at slow and 7.6 ps at tt (note "Loop model: bands straight in period").
