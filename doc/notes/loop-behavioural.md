# Behavioural loop deck

The behavioural loop deck is the quick companion of the transistor loop run. It keeps the bias cell, the reference buffer (INVx2 and INVx4), the PFD, the charge pump with its loop filter, the BBPD and the three split varactors on transistors, and co-simulates the same integral-path logic through d_cosim. The ring and both dividers are replaced by a phase model fitted to the transistor ring at the corner. The specification accepts such a settling run in place of the transistor one where that would take over 30 minutes a corner.

The bench is `python3 -m bench.loop_behavioural` (signoff bench loop_behavioural). No locked row reads it, so it is run with `signoff sim signoff/anktune.toml loop_behavioural --corner X` and is not part of `signoff run`.

## Oscillator model

The oscillator frequency is linear in the tuning voltage and the integral count:

f = f0 + kvco (vprop - vcm) - unit (units - u0)

| Node | Source | Meaning |
| --- | --- | --- |
| units | B voltage source | sum of integ0 to integ63 over vdd, so the thermometer code and the sigma-delta act through the logic's own 2 kOhm bridges |
| excess | B voltage source | f minus the nominal carrier N x 250 MHz, in MHz |
| phase | B current source into 1 F | excess phase in cycles |
| p1, p2, p3 | B voltage sources | ring nodes at 0, 120 and 240 degrees of f_nominal x time + phase |
| fdiv | B voltage source through 1 kOhm | the same phase over N = 24, 50% duty, 20 ps edges |
| dither_clk | B voltage source through 1 kOhm | the same phase over 4, the sigma-delta's clock |

Counting only the excess phase keeps the large term f_nominal x time exact inside the sine, and the phase node stays below one cycle.

The ring tunes from vtune, which is vprop halved by the 10 MOhm divider in ring_vco. The model reads vprop there, dividing vtune by the ratio that the deck's operating point gives (the 100 MOhm node shunts pull it about 5% below one half), and the divider and the three varactor_split cells are taken line by line from spice/ring_vco.sp with their ring-node side on p1 to p3. vprop therefore sees the ring's capacitance and charge kicks, and any charge that reaches the divider moves the frequency as it does in the ring.

Each ring node is a normalised tanh of a sine, scaled between the low and high levels of the transistor ring's p1 and with the same 20/80 edge time. With a plain vdd/2 (1 + tanh(k sin)) no single k gives both the ring's rail-to-rail swing and its 28 ps edges at 6 GHz.

The divider latency is zero, because this bench's netlist holds no divmod to fit it from. A fixed latency only shifts fdiv against the ring phase and adds tens of picoseconds to a 4 ns sampling delay.

## Fit

The fit is made at the corner from ring runs (bench/ring.py) at the bias cell's vcm, read from the deck's operating point with the pump off. The same operating point gives vprop and vtune at rest.

- The band is found as the loop bench finds it: coarse and fine by ring.find_codes, then the two whole integral counts that bracket 6.0 GHz. Coarse and fine stay fixed for the run.
- unit comes from counts u0 - 2, u0, u0 + 1 and u0 + 3 at vcm.
- kvco comes from u0 at vcm - 50 mV and vcm + 50 mV.
- The six points are fitted by least squares. vprop is taken at the ring's node, 0.17% below the source because of the divider current in R. A falling kvco or a rising unit stops the bench.
- The ring node shape comes from one more run at u0 and vcm.

The points are written to behavioural_points.txt in the run folder, and the fit reads them back from there.

## Start

The start follows the transistor loop run. The accumulator is preset two codes slow of the fitted lock point at KI = 2^-4, the PFD outputs start idle, and the logic does not hold the dividers in reset. A start run of 0.8 ns with the pump off gives the delay of the reference buffers. Until the first reference edge the pump is idle and the integral count is fixed, so the first fdiv edge (18 oscillator cycles in, near 3 ns) is known from the fit and the reference edge is placed 50 ps ahead of it. The run then lasts 200 ns with steps of 2 ps, trap, KLU and a 100 MOhm shunt.

The loop run starts from its own operating point. It does not take the start offsets of vprop and vtune that the ring bench learns, because the behavioural ring nodes already sit on their swing in the operating point.

## Results

Figures from `signoff sim signoff/anktune.toml loop_behavioural --corner tt`, behavioural oscillator and dividers with schematic transistor blocks. The slow and fast corners have not been run with this version of the bench.

| Figure | tt |
| --- | --- |
| phase_error_ps (peak, last ten cycles) | 3.91 |
| initial_error_ps | 52.5 |
| power_mw (transistor part only) | 0.200 |
| accumulator_start | 42.59 |
| accumulator_end (mean, last 40 ns) | 41.28 |
| accumulator_lock (fit, vprop at rest) | 40.59 |
| kvco_mhz_per_v | 427.1 |
| unit_mhz | 4.846 |
| f0_ghz (at u0 = 40) | 6.0034 |
| fit_residual_mhz | 0.237 |
| band (coarse / fine) | 3 / 8 |
| buffer_delay_ps | 26.7 |
| cpu_min | 6.18 |

The phase error falls from 52.5 ps to zero in about 27 reference cycles, while the accumulator slews down at 1/16 code a cycle. It then stays within -2 to +5 ps, and the accumulator turns into a limit cycle of a few sixteenths of a code about 41.3.

That is 0.7 code above the fitted lock point. Over the last 40 ns vprop averages 358.3 mV, 7.9 mV above its rest level, which is 3.4 MHz or 0.7 code at the fitted kvco and unit. The pump's static current and the PFD's share of the static phase error hold vprop there. The fitted lock point assumes vprop at rest, so the gap is the pump's and not the fit's.

power_mw counts only the transistor blocks of this deck and is not comparable with the power row of the transistor loop.

The deck holds 124 transistors: bias 18, PFD 30, charge pump 37, BBPD 21, three split varactors 6 and the two kit inverters 12.

## Limits of the model

- The oscillator has no supply or temperature sensitivity and no noise, and its gain is linear over the fitted span (the largest residual of the fit is printed as fit_residual_mhz).
- Coarse and fine changes are not modelled, so a run that overflows the accumulator is not valid here.
- fdiv has exactly 50% duty and no latency.
