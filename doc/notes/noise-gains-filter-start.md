# Noise bench: the gains deck behind the 1 MOhm vstn filter

The gains deck runs five ring cells side by side, each with its own bias cell, and reads the ring's gains to vprop and to vstn from DC offsets in series with vcm and vstn. Its transient starts from an operating point with only the three ring nodes given.

## Cause

With the vstn filter at 1 MOhm and 100 pF, the model bench at the fast corner stopped in noise_gains (codes 3/8 from the vco bench's Kvco band). Newton started every bias cell and vstn_quiet from 0 V. Dynamic and true gmin stepping failed, then source stepping, and the transient's own operating point lost its time step. The noise bench's own gains deck at fast, with the codes of its band search (3/8/36), passed in the same state of the design.

## Fix

Every ring cell of the noise bench now gives Newton a .nodeset of its bias cell's nodes at the levels of the bias cell's own operating point (ring.bias_point, as the ring runs use), and of vstn_quiet at that vstn plus the cell's offset. The failed deck, run again by hand with these lines, reached its operating point after one dynamic gmin stepping and ran to its end. The levels are starting values only, so every deck that converged before converges to the same point. The noise bench (`signoff sim signoff/anktune.toml noise --corner fast,tt,slow`) gave vstn lines within 0.1% and ring jitter within 0.4% of each other at every corner, without the lines at commit 85e7f67 and with them at commit d9afe8a.
