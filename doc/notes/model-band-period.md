# Loop model: bands straight in period

The loop model draws each fine band between its frequencies at integral counts 0 and 63, which the vco bench measures at vcm and the corner temperature. The band is straight in period between those ends, with u the count of integral units switched on:

    f(u) = 1 / (1/f0 + u (1/f63 - 1/f0) / 63)

The model's update_base, the Python band table in model/run.py and the reference functions of the logic bench all use this one shape. Until this change the model drew every band straight in frequency.

## Cause

The ring's period grows linearly with the capacitance switched on, so its bands are straight in period. In the three model bench runs below, the mid-band drift rows at the corner temperature lie 0.67 to 0.89 code from the line straight in frequency between the band's ends and within 0.07 code of the line straight in period (blocks.json of each run, schematic). The unit in period changes by at most 2% across the fine bands of one coarse code, for example from 154.5 to 156.6 fs at coarse 5 at slow.

A band drawn straight in frequency has the same unit at both ends, while its slower neighbour has a unit some 4% smaller. The step that crosses such a carry downward at count 0 is then about 1.5 codes larger than the step that crosses it upward at count 64. The logic keeps one stored step per carry, so a ramp that crossed a carry after its step had been measured or corrected in the other direction missed by that much, at about 50 ps a code. That gave 29.1 ps at slow against the 25 ps of ramp_step_error. Between the ring's measured bands the two steps agree within -0.05 to 0.09 code, so the ring itself does not have this difference.

## Change

- update_base takes the frequency from band_frequency. Its inverse is band_units, and band_step gives a carry's step as the count in the faster band that meets the slower band at count 0.
- A band that was not measured is carried from a measured neighbour and keeps the neighbour's unit in period. The carry's step is read as the vco bench gives it, the distance of the two bands at count 0 over their mean unit in frequency. The carried band's unit in frequency depends on where it lies, so its frequency at count 0 is found by a short fixed-point iteration.
- The model bench measures both bands of every carry that it passes to the model, so only the test parameter files have carried bands.
- The vco bench's figure is 4.6% to 5.6% larger than the same carry read in period (25.6 against 24.4 codes for fine 8 to 9 of coarse 5 at slow). The logic measures and stores the step in period, so the logic bench now judges every stored step against band_step of the model's two bands instead of the parameter. Its tolerance stays at 0.25 code.
- The preset of model/run.py finds the count for a target with band_units, and its stored step is the step between the two bands.
- The vco bench's own step figure and the project row fine_carry_spread are unchanged. The ring fitted inside the loop bench's transistor deck stays a line in frequency about its preset count, because it is fitted over a few codes only.

tests/test_model.py checks the shape against known answers. Ends of 6.0 and 5.7 GHz give the mean of their periods at count 31.5 and 1 / (0.75/6.0 GHz + 0.25/5.7 GHz) at 15.75, where a band straight in frequency gives 5.85 GHz at 31.5 and swapped ends give 5.772 GHz at 15.75. The model locks a lone band that reaches 6.0 GHz a quarter of the way along in period at 15.75 codes, against 16.90 for a band straight in frequency. It locks the carried bands fine 7 and 9 of the tt test parameters at the counts that the Python table predicts, within 0.15 code. The former carry, with the neighbour's unit in frequency and bands straight in frequency, puts those counts 2.1 codes higher in fine 7 and 0.4 code lower in fine 9.

## Results

The runs after the change are `signoff sim signoff/anktune.toml model --corner slow --out build/period_model_slow -j 1` at commit 5b4e690, and the same at tt and fast. The runs before it are `python3 -m model.run all --ki-shift 11` with the model and logic of commit 010a250, on the parameter files that the runs after it wrote. Their jitter, bandwidth and peaking come from model/budget.py at the trims that those runs chose. Every figure comes from the loop model and the noise budget, with block parameters from the schematic. The ramp rows come from the ramps with the model's noise off, and the loss-of-lock count from the ramps with it on.

| Figure | slow before | slow after | tt before | tt after | fast before | fast after | Limit |
|---|---|---|---|---|---|---|---|
| Peak phase error at a band step in the ramps (ps) | 29.11 | 14.92 | 17.56 | 7.62 | no step | no step | at most 25 |
| Peak phase error between band steps in the ramps (ps) | 6.80 | 7.09 | 6.25 | 6.51 | 5.61 | 5.79 | at most 10 |
| Loss-of-lock flags through the ramps | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Lock from cold start, every ratio (us) | 27.73 | 27.73 | 27.86 | 27.98 | 28.11 | 27.98 | at most 40 |
| Integrated jitter, 10 kHz to 100 MHz (ps, estimate) | 1.80 | 1.80 | 3.75 | 3.75 | 7.69 | 7.69 | at most 3.0 at slow |
| Closed-loop bandwidth, every ratio (MHz) | 9.57 to 9.88 | 9.57 to 9.88 | 9.74 to 9.90 | 9.74 to 9.90 | 9.40 to 10.84 | 9.40 to 9.48 | 7 to 12 |
| Closed-loop peaking (dB) | 0.40 | 0.40 | 0.19 | 0.19 | 0.08 | 0.08 | at most 1.0 |

At slow the cold ramps, which cross downward after the unjudged move to -40 C, fell from 23.7 to 29.1 ps to 5.2 to 6.4 ps. The hot ramps rose from 6.4 to 11.1 ps to 8.5 to 14.9 ps, and the largest is now the hot ramp at N = 26. At tt the hot ramp at N = 20 fell from 17.6 to 6.9 ps. The ramps with noise on are not judged, and their largest error at a step at slow fell from 35.4 to 21.8 ps. At fast the logic chose trim 3 at N = 20 instead of 4, so the greatest bandwidth fell from 10.84 to 9.48 MHz.

The logic bench (`bash tb/build.sh logic`, on the test parameter files) gives failures = 0 and cal_fail_cases = 3, as it did at commit 010a250. Its worst trim error rose from 3.84% to 6.93%, because four cold starts (tt at N = 20 and 26, fast at N = 20 and 24) now round to the neighbouring code. Every trim still lies within one code of the ideal, which is what the bench checks. The logic takes its unit count from the counts at 0 and 63, which gives the band's mean unit in frequency. In the bands of the eight cold starts at tt and fast, the unit where the ring locks lies from 4.4% below to 3.1% above that mean. We have not traced each of the four trims to this. With the planted missing preload applied to a copy of commit 5b4e690 the bench gives failures = 4, since the ramps at tt and slow fail at their step.
