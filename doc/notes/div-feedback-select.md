# Modulus counter: feedback terms for M = 13

The ring is closed by one AOI that forms the input latch of the first flip-flop. With state_k the output of stage k, the ring needs these inputs to the first stage:

| ratio | M | input to stage 1 |
| --- | --- | --- |
| 0 | 10 | state5 |
| 1 | 11 | state5 or not state6 |
| 2 | 12 | not state6 |
| 3 | 13 | not state6 or state7 |

A first, cheaper gate kept state5 on at every ratio and enabled not(state6) with ratio0 and state7 with ratio1. It needs no select decode, but the bit-level model of the ring showed that it counts 12 at ratio 3, and at ratio 2 (state5 or state7) fdiv is high for only 5 of 12 clocks.

Fix: each term has its own enable, state5 with ratio1_n, not(state6) with ratio0 or ratio1, and state7 with ratio0 and ratio1. The enables are static, so they sit in series and parallel with the data devices without any decode gate beyond the ratio1 inverter. The inverse of state6 is fdiv itself, whose driver the gate shares.
