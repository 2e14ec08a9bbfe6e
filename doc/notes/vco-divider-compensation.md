# Ring: compensating the vtune divider with the varactors' gates

## Design

vtune is half of vprop through Rtop and Rbottom (10 MOhm each), and the capacitors Ctop and Cbottom keep that ratio at the loop's frequencies. The gates of the three split varactors hang on vtune beside Cbottom, so the divider is flat only when Ctop equals Cbottom plus the gates and the wire. Any difference is a doublet near 100 kHz (the zero of Rtop and Ctop), and the gain that the loop sees through the divider steps from the capacitive ratio above it to the resistive ratio below it. Gain trim reads part of that step.

## Cause

Cbottom was 136 fF, 24 fF short of Ctop, a figure set before the varactors' gates were measured at the ring's swing. The capacitive ratio came out above the resistive one.

## Measurement

The pump bench now runs a short divider deck (bench/pump_divider.sp). It holds the divider and the three split varactors as the lock deck does, with p1 to p3 driven by their own shapes from a ring run at the 6.0 GHz band, and steps vprop by 10 mV from the bias cell's vcm. vtune's step, averaged over 8 whole ring periods either side, over vprop's step is the capacitive ratio. The resistive ratio is that of the resistors. The gate capacitance follows from the capacitive ratio and the divider's own capacitors.

The gate capacitance of the three varactors, with the ring at 6.003 GHz at tt, is 19.14 fF. The vco bench's cav_split_ff, the charge that one split varactor takes over a 0 to vdd ramp of its node at vtune = 0.175 V, is 5.64 fF at tt, so three give 16.93 fF. That ramp weighs every node voltage alike, while a ring node dwells near the rails, so the deck's figure is the one the loop sees and is the one used. With 3 x cav_split_ff the capacitive ratio would read 0.5110.

## Fix

Cbottom is 141 fF, Ctop less the 19.14 fF of gates and 0.15 fF of wire, rounded to a whole femtofarad.

| Divider at tt | Cbottom 136 fF (commit ee629e2) | Cbottom 141 fF (commit d625cf0) |
|---|---|---|
| Resistive ratio | 0.5000 | 0.5000 |
| Capacitive ratio | 0.50747 | 0.49954 |
| Capacitive over resistive, less 1 (%) | +1.49 | -0.09 |
| Gates at vtune (fF) | 19.14 | 19.14 |
| Pole of the doublet, over its 99.5 kHz zero | 1.015 | 0.999 |

Pump bench at tt, schematic, `ANKTUNE_WORKERS=1 signoff sim signoff/anktune.toml pump --corner tt -j 1`, in exported copies of both commits.

The vco bench at tt (`ANKTUNE_WORKERS=1 signoff sim signoff/anktune.toml vco --corner tt -j 1`, schematic) gave Kvco through the divider, a vprop step read 20 ns later, of 466.2 MHz/V at commit 9d81fde (Cbottom 136 fF) and 459.3 MHz/V at commit d625cf0, 1.48% lower, as the capacitive ratio predicts. The static Kvco at vcm stayed at 462.0 MHz/V. The carries' spread moved from 0.381 to 0.379 codes, and every other figure of the bench moved by less than 0.1%.

## Limits

The divider is exact at tt and vcm only. The divider's capacitors scale with cap_scale and the gates do not, and the gates themselves move with the devices and the temperature, so at slow and fast the ratio leaves the resistive one by 1.7% and 3.2%. The pump bench at each corner at commit d625cf0 (schematic) gave:

| Corner | Gates at vtune (fF) | Capacitive ratio, Cbottom 141 fF | Over resistive (%) | Over resistive with 136 fF (%) |
|---|---|---|---|---|
| tt | 19.14 | 0.49954 | -0.09 | +1.49 |
| slow (cap_scale 1.2) | 16.40 | 0.50823 | +1.65 | +3.29 |
| fast (cap_scale 0.8) | 23.57 | 0.48395 | -3.21 | -1.72 |

The last column at slow and fast is worked out from the same gate capacitance with Cbottom at 136 fF, which does not change the gates. The compensation therefore moves the spread over the corners from -1.7 to +3.3% to -3.2 to +1.7%, and the worst magnitude stays near 3%. A compensating capacitor that tracked the gates, such as part of Cbottom built from the varactors' own devices, would narrow it, and none was tried.

The gates' capacitance also falls as vtune rises. The vco bench's C_av of one split varactor runs from 6.59 fF at vtune = 0.075 V to 4.78 fF at 0.275 V, 16% either side of its value at vcm. If the gates follow the same shape, the ratio at the ends of vprop's range (0.15 and 0.55 V) is about 1% below and above the resistive one.
