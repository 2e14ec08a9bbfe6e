# Charge pump: trim compressed at the top codes

The pump current is set by a binary DAC of nmos fins (a base and bits of 1, 2, 4 and 8 fins) whose sum is mirrored into the up source, and the down source follows through the dump amplifier.

## Cause

With four-fin LVT steering switches and a base of seven units the current ran from 35.4 uA at code 0 to only 79.5 uA at code 15 (first pump bench run at tt, schematic). The trim ratio was 2.25 against at least 3. At the slow corner an eight-fin SLVT switch still dropped 0.16 V at 79 uA, and the up source then had 0.16 V across it against 0.32 V across its mirror diode. The DAC itself compresses by about 3% at the top code.

## Fix

- The steering switches became SLVT with 16 fins (pmos) and 12 fins (nmos).
- The up source grew to 48 fins and its mirror diode to 21 fins, which lowers their saturation voltage.
- The base was cut from seven to six units. Six units span 3.5:1 in principle, which leaves room for the compression, and the first step is still one sixth (under 17%).

In a scratch run of the forced-vprop deck at the slow corner (schematic) the trim then spans 28.1 to 86.9 uA, a ratio of 3.09, with the largest step 14.0%.
