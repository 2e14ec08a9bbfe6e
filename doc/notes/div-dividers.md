# Dividers

The feedback divider is a TSPC divide-by-2 (div2) followed by a modulus counter (divmod) of M = 10 + ratio, so the total ratio is N = 2M, 20 to 26. Both are hand-drawn dynamic logic on LVT devices.

## div2

A two-inverter tap buffer takes the ring node. Its first inverter has one fin a side, so the ring sees about two fins of gate. The toggle stage is a nine-transistor TSPC flip-flop whose inverted output feeds its own input. Two inverters drive the counter's clock, because divmod presents 49 fins of clock gate.

rst discharges the precharged node, so the stage output and `out` are held high. This needs the input to toggle, which it does whenever the ring runs.

| port | direction | function |
| --- | --- | --- |
| vdd, vss | supply | |
| in | in | ring tap |
| rst | in | div_rst, active high, holds `out` high |
| out | out | input divided by 2, clock of divmod |

## divmod

The counter is a Johnson ring of seven inverting TSPC flip-flops. The ring closes through an AOI that replaces the input latch of the first flip-flop, with the ratio bits as static enables, so no multiplexer sits in the loop. fdiv is the inverse of stage 6, so every fdiv edge is retimed to a rising edge of the divided clock. fdiv is high for M/2 clocks rounded down, which keeps the duty cycle within 45 to 50% at every M. The BBPD samples the fdiv level at the reference edge and needs that.

rst (with the clock held high by div2) sets the odd stages high and the even stages low, which is the Johnson state Q = 0 and lies on the counting cycle at every ratio. The ring has other cycles at ratios 0 and 2, so ratio must only change while div_rst is asserted.

| port | direction | function |
| --- | --- | --- |
| vdd, vss | supply | |
| clk | in | div2 `out` |
| rst | in | div_rst, active high, acts while clk is high |
| ratio0, ratio1 | in | M - 10, static while counting |
| fdiv | out | clk divided by M, 250 MHz in lock |

| block | transistors | budget |
| --- | --- | --- |
| div2 | 18 | 20 |
| divmod | 90 | 90 |

## Bench

The div bench drives div2 from a pulse source with 20 ps edges through an inverter with the devices of the kit's INVx2. fdiv drives the PFD and the BBPD themselves, as in the top. The PFD is held idle by its reset input and the BBPD's clock is held low, so both load fdiv with their input devices. For every ratio at 5.0 and 6.5 GHz it counts the input edges in each of the first 8 fdiv periods after reset release. The highest counting frequency comes from 5 bisection steps at ratio 3 between 6.5 GHz and twice the ring's highest frequency, counting 2 fdiv periods at each step. The ring's highest frequency is taken at coarse 7, fine 0, integral bank off, at both ends of vprop (0.15 and 0.55 V).

Results of the div bench (`signoff sim signoff/anktune.toml div --corner X`, schematic, one run a corner):

| figure | tt | slow | fast |
| --- | --- | --- | --- |
| count_errors | 0 | 0 | 0 |
| duty_error_pct | 4.30 | 4.15 | 4.38 |
| ring_max_ghz | 10.60 | 7.72 | 14.39 |
| f_max_ghz | 20.73 | 15.17 | 28.08 |
| headroom_pct | 95.7 | 96.4 | 95.2 |
| divmod_power_mw | 0.0069 | 0.0070 | 0.0071 |
| CPU time | 439 s | 479 s | 497 s |

Every search step counted right, so f_max_ghz is the last step below the search's upper end and the dividers' true limit lies higher. The worst duty error is that of M = 11 (5 of 11 clocks high).

The figures above are from the bench with two INVx1-sized inverters (12 fins) on fdiv. With the PFD and the BBPD on fdiv (about 38 fins with the counter's own feedback gate), the tt run (commit 3172732, ring before its merge) gave count_errors 0, duty_error_pct 4.30, ring_max_ghz 10.57, f_max_ghz 20.69, headroom_pct 95.7 and 532 s of CPU, so the heavier load moved no figure by more than 0.2%. With the merged ring (commit fa1678e) slow gave count_errors 0, duty_error_pct 4.16, ring_max_ghz 7.59, f_max_ghz 14.92, headroom_pct 96.4, and fast 0, 4.39, 11.32, 22.14 and 95.5, each in about 540 s of CPU.

## Figures for the loop model

For the loop model the bench gives fdiv's high share of its period and its delay, from one run at 6.0 GHz and the loop's ratio (N = 24). The delay runs from the rising edge of the divider's input to the rising edge of fdiv, at mid-rail. It is summed over two steps, from the input to the rising edge of half that it causes and from there to fdiv's edge, each paired with the latest edge before it. Each step is far shorter than its input's period, which the measurement checks. fdiv is high for 0.5025 (tt), 0.5041 (slow) and 0.5016 (fast) of its period and follows the input by 59.6, 82.6 and 44.9 ps (div bench, fdiv_duty_loop_ratio and fdiv_delay_ps, schematic, at the commits above).

## Open points

- The bench takes 7 to 8.5 CPU minutes a corner, against the 10 minutes that the configuration gives it. Counting 8 periods at every ratio and both frequencies needs about 260 ns of simulated time, and in the tt run the eight count decks took 381 s of the 439 s.
- The count at the ring's highest frequency uses the pulse source, not the ring itself, to stay within the time budget.
