# Co-simulation: unknown level inside an input edge

With in_low at 0.3 vdd and in_high at 0.7 vdd, the adc_bridge reports an unknown level while an edge is between the two thresholds. The Verilog side then sees 1, x, 0 on a falling clock, and both the 1-to-x and the x-to-0 steps count as a negedge, so a falling-edge flop would be clocked twice a cycle. We saw the x on every edge of a 20 ps ramp in a short test deck.

Fix: the harness holds the last known level of ref_clk, bb_late and fdiv and ignores x. A rising input is then seen at 0.7 vdd and a falling one at 0.3 vdd, a few picoseconds apart on 20 ps edges, which the logic does not notice because it samples bb_late a nanosecond after it settles. The co-simulation test checks that every decision moves the accumulator by exactly one KI.
