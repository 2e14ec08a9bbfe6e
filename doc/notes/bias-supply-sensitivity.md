# Bias: vcm followed the supply

The bias cell takes its reference from the gate voltage difference of an RVT and an SLVT nmos at equal current. The two flavours differ in work function alone, so the difference stays near 0.13 V at every corner and temperature, and the core current is that difference over Rref.

## Cause

In the first cut the pmos mirror of the core was RVT with a long channel. Its gate voltage pulled the drain of the degenerated SLVT device down to about 0.2 V, close to its saturation edge, so the core current rose with the supply. vcm moved by 38 mV between 0.665 V and 0.735 V at tt, which alone breaks the 15 mV window.

## Fix

We made the core mirror SLVT at l=40n. The SLVT device keeps about 0.3 V across it, and vcm now moves by 17 mV over the same supply span. In scratch runs of the bias cell alone (schematic, 100 ns supply ramp) vcm is 0.3514 V at tt, 0.3448 V at slow and 0.3546 V at fast.

The crossings are wider: fast and hot at 0.735 V gave 0.367 V, and slow and cold at 0.665 V gave 0.340 V. The specification's crossing of fast and hot is at low supply, which we have not run.
