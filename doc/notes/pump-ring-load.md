# Pump bench: vprop loaded by the ring's divider and varactors

## Cause

The pump's lock deck put 30 fF from vprop to ground in place of the ring. Through the vtune divider the ring presents about 80 fF to vprop, and the divider is also a DC path of 17.5 nA that the pump must supply in lock, so the lock runs saw neither the right capacitance nor the right current. The 30 fF had replaced the three split varactors because, held at a fixed level, they showed only about 3 fF and stalled the operating point at the fast corner.

## Fix

The lock deck now holds the divider and the three split varactors exactly as ring_vco has them. The bench copies their lines from spice/ring_vco.sp into the deck's RING LOAD section, so the two cannot drift apart, and a test checks the deck's own copy for a run by hand. The ring side of each varactor (p1, p2, p3) is driven by a B source that repeats that node's own waveform:

- The bench runs the ring once at the codes that the band search picks for 6.0 GHz, with vprop at the bias cell's vcm (codes 4/7/44 at tt, 6.003 GHz).
- Every node is folded over the whole periods after start-up onto 64 points of one period, on p1's rising mid-rail crossings, so the three nodes keep their phases (bench/ring_shape.py).
- The source is the mean and the first 16 harmonics of that shape, which must rebuild the folded points within 2% of the swing. A B source adds no breakpoints, so the deck keeps its 1 ps step.

The ring itself was not placed in the lock deck. Started from rest, its varactors move the divider node by 16 to 21 mV, which settles over 1.6 us (see the note on the divider start), far longer than a 21 ns lock run. With the nodes swinging from time zero, vtune sat 1.46 mV below half of vprop over the last two reference periods at tt, because the operating point is solved at one phase of the swing. Through Rtop that is 0.15 nA, against the divider's own 17.5 nA.

## Figures

Pump bench at tt, schematic, `ANKTUNE_WORKERS=1 signoff sim signoff/anktune.toml pump --corner tt -j 1`, each run in an exported copy of its commit. Before is commit 9d81fde (30 fF), after is commit ee629e2 (divider and varactors, Cbottom still 136 fF), and the last column is commit d625cf0 (Cbottom 141 fF, see the note on the divider's compensation).

| Figure | 9d81fde | ee629e2 | d625cf0 |
|---|---|---|---|
| Reference spur, worst of 8 seeds (dBc) | -52.62 | -55.31 | -55.36 |
| Ripple fundamental on vprop, nominal / worst seed 7 (mV) | 1.670 / 2.502 | 1.225 / 1.837 | 1.216 / 1.824 |
| PFD-pump balance (ps) | -8.42 | -7.49 | -7.50 |
| vprop offset in lock (mV) | 7.39 | 6.78 | 6.78 |
| PFD reset pulse (ps) | 37.11 | 37.11 | 37.11 |
| Bench CPU (minutes) | 6.38 | 8.23 | 8.24 |

The DC deck's currents, vcm, the restart, the BBPD balance and offset are the same in all three runs, and Kvco moved from 467.44 to 467.48 MHz/V with the compensated divider. The ripple fell by about a quarter at every seed, because the divider and the varactors put about 80 fF on vprop where 30 fF stood. The PFD-pump balance moved by 0.93 ps, close to the 0.9 ps that the divider's 17.5 nA is worth (17.5 nA over 77.5 uA of a 4 ns period), which the deck now draws from vprop.

At slow and fast the same bench ran before (commit 9d81fde) and after (commit d625cf0, with the compensated divider), in the same way:

| Figure | slow before | slow after | fast before | fast after |
|---|---|---|---|---|
| Reference spur, worst of 8 seeds (dBc) | -55.86 | -58.86 | -49.06 | -51.37 |
| Ripple fundamental on vprop, nominal (mV) | 1.326 | 0.946 | 2.083 | 1.593 |
| PFD-pump balance (ps) | -9.58 | -8.51 | -7.40 | -6.47 |
| vprop offset in lock (mV) | 8.39 | 7.69 | 6.34 | 5.71 |
| PFD reset pulse (ps) | 55.12 | 55.12 | 26.02 | 26.02 |
| Kvco at vcm (MHz/V) | 387.62 | 384.06 | 571.62 | 571.78 |
| Bench CPU (minutes) | 9.38 | 11.98 | 8.61 | 8.83 |

Kvco comes from ring runs at the same codes in both (7/10/27 at slow), whose start is corrected only to within 0.5 mV of vprop, up to 1% of the 0.1 V step that Kvco is taken over. The operating point of the lock deck, which stalled at fast with the varactors held still, converged at every corner with the nodes driven. vtune sat 0.49 mV (slow) and 2.71 mV (fast) below half of vprop at the end of the nominal lock run.

The varactors in every lock run, the ring run for the shape and the short divider deck raised the bench's CPU by 1.9 minutes at tt. The model and loop benches take the pump's figures from the same functions, so they now run the band search for 6.0 GHz and the shape run as well. The pump's and the divider's block_figures, run by hand at tt at commit a618f3e on the loop bench's netlist, gave a PFD-pump offset of -7.50 ps and a divider delay of 64.27 ps, as the two benches did. The loop bench at tt at the same commit (`ANKTUNE_WORKERS=1 signoff sim signoff/anktune.toml loop --corner tt -j 1`, schematic) met every row, with a phase error of 5.32 ps, a model agreement of 9.59% and 22.2 CPU-minutes. It was not run at commit 9d81fde for comparison, and the model bench has not been run with this change.
