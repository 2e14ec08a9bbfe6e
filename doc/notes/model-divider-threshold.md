# Loop model: the event loop stalled at a divider threshold

## Cause

The first preset run at tt hung at 39.3 ns. The model took the next divider threshold from the cycle count itself (the falling share if the count was below it, N otherwise). Newton's method stopped a few femtocycles short of the falling share (10.968 cycles at N = 24), so the count stayed below it. The next event was then 1e-22 s away, which does not change a time of 39 ns in double precision, and the loop took the same event for ever.

## Fix

The divider keeps its own phase (waiting for N, or for the falling share), and a threshold event switches that phase whatever the count reads. A wait below 1 fs is skipped rather than rounded to zero. A 20 000-cycle preset run then took 0.14 s and locked.
