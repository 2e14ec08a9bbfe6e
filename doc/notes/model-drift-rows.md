# Loop model: band steps jumped between drift rows

## Cause

A development run of the ramps on the vco bench's measured tables at the slow corner (outside the model bench, without noise) showed 250 ps of phase error between band steps in the ramp from 125 C. The error began at the carry from fine 12 to 13 of coarse 7 near -40 C and decayed only at the integral path's slew. The table has drift rows at fine 6, 9, 10 and 14 of that coarse code. The model took the drift of the nearest row, so fine 12 used the row at fine 10 and fine 13 the row at fine 14. The two rows differ by about 1% at -40 C, which is about 13 integral codes, and the band step carried that jump on top of its own step.

## Fix

Between two bands with drift rows of the same coarse code, the ratio is now linear in the fine code, and the nearest row holds only beyond the last one. A model test places rows at fine 4 and 12 and checks that the loop locks at fine 8 where the mean of the two drifts puts it. A band whose coarse code has no drift row at all is treated like a band outside the table: allowed while the dividers are held, fatal once they run.
