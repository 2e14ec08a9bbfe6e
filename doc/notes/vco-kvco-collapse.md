# VCO: proportional gain collapsed at high vprop

The first split varactor was an NMOS pair (32 fins RVT, 32 fins LVT) with its gate on the ring node and source, drain and body on vprop.

## Cause

The vco bench at tt measured df/dvprop falling from 1194 MHz/V at vprop = 0.15 V to 34 MHz/V at 0.55 V in the band for 6.0 GHz (schematic, ratio 35 against 2.5). The ring node swings rail to rail, so the averaged capacitance moves with vprop only through the part of the swing near its top. The slope of C_av is set by how far the channel is inverted when the node sits at vdd, and that overdrive (vdd - vprop) runs from 0.55 V down to 0.15 V across the tuning range. Every threshold flavour passes through its C-V transition inside that range. Splitting RVT and LVT does not help here, because the two thresholds lie only about 60 mV apart while the overdrive moves by 0.4 V.

## Fix

- The split varactor is now a PMOS pair with its gate on the tuning terminal and source, drain and n-well on the ring node, so the well is a legal one of its own.
- ring_vco feeds the tuning terminal from half of vprop through a compensated divider (10 MOhm and 40 fF over 10 MOhm and 34 fF plus the varactor gates). The overdrive at the top of the swing then stays between about 0.45 and 0.65 V, where the C-V curve has flattened.
- Fins went from 32 to 20 each, for a Kvco of 430 MHz/V at 6 GHz at tt.

The divider draws about 18 nA from vprop at vcm, which the pump must supply in lock. It also puts about 20 fF in series on vprop, which belongs in the C2 budget of the loop filter.

## What remains

The large-signal slope ratio (peak dC_av/dV of the split over an all-RVT pair) stays near 1.0 at every corner, against the stretch row of 0.6. With the full 0 to vdd swing the slope of C_av equals the capacitance step at the top of the swing, and both flavours are fully inverted there. The small-signal C-V slope ratio is printed as cv_slope_ratio for comparison.

The divider node settles with a time constant near 400 ns, which every ring deck must respect at its start (see the note on the divider's start).
