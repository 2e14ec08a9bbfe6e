# Modulus counter: reset into a legal Johnson state

The modulus counter is a Johnson ring of seven TSPC flip-flops. Each flip-flop inverts, so stage k holds the ring bit Q_k inverted for odd k and true for even k.

The first reset we considered put one nMOS on the precharged node of every flip-flop. That sets every stage output high while clk is high, which is the ring pattern Q = 0101010. This is not a Johnson state. A bit-level model of the ring (the AOI feedback and seven inverting stages, stepped from every one of the 128 states) showed where it leads:

| ratio | M | from Q = 0101010 |
| --- | --- | --- |
| 0 | 10 | stays in a cycle of 2 clocks |
| 1 | 11 | reaches the counting cycle after 6 clocks |
| 2 | 12 | enters another 12-clock cycle with five fdiv pulses in it |
| 3 | 13 | reaches the counting cycle after 6 clocks |

Fix: odd stages keep the nMOS that discharges the precharged node, and even stages get a pMOS from rst_n that charges it. The ring then starts from Q = 0, which belongs to the counting cycle at every ratio. The cost is the rst_n inverter, and divmod stays at 90 transistors.

The reset acts while clk is high. div2 holds its output high under rst as long as its input toggles, so the ring must be running while div_rst is asserted. The other cycles still exist at ratios 0 and 2, and a ratio change while counting can leave the ring in one of them, so ratio must only change while div_rst is asserted.
