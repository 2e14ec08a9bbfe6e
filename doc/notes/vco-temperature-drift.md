# VCO: temperature drift at fixed codes

The band plan requires the fine range to hold the coarse step plus twice the drift at fixed codes over -40 to 125 C, so that a lock at either end of the range tracks to the other end without a coarse step.

## Cause

The first ring had lightly starved footers (96 fins in triode) fed by a flat 40 uA. Its frequency followed the on-current of its devices, which at 0.7 V falls by 15% (nmos_rvt) to 25% (pmos_rvt) from -40 to 125 C. At the codes of the 6.0 GHz case the vco bench measured +11.1/-10.1% at tt, +19.8% at slow and -20.5% at fast from the corner's own temperature (schematic), a full drift of about 21 to 24%. The fine range of about 45% could not hold that and a coarse step of up to 17.5%.

In scratch ring runs at tt (coarse 3, fine 8, integral 32, schematic), other threshold flavours changed little: the full drift was 21.3% with sram devices, 23.5% with rvt and 26.3% with lvt.

## Fix

- The starving current rises with temperature. A PTAT core in the bias cell (two nmos_rvt at 8:1 current density in weak inversion over 14 kOhm) gives 28 uA at 25 C into the 4-fin starving diode at tt, about 1.7 times as much at 125 C as at -40 C.
- The footers starve strongly. The base footer has 22 fins against the 11-fin base inverter, and each leg's nmos switch is its own footer, with its gate at vstn while the leg is on. Every leg is starved alike, so the coarse steps keep their size. In scratch runs with a shared 24-fin footer the span from coarse 0 to 7 fell from 2.1 to 1.7. The pull-down current then tracks the bias current, and its rise with temperature offsets the weaker devices.
- vstn is filtered in ring_vco (20 kOhm and 10 pF), because the frequency moves by about 17 GHz/V of vstn at 6 GHz at tt (a 2 mV offset in a scratch run at coarse 4, fine 7, integral 32 moved it by 34 MHz).

How far the footers starve sets the balance. In scratch runs at tt with an ideal current proportional to absolute temperature, 24, 32 and 40 uA at 25 C gave full drifts of -3.6, +5.2 and +10.5% (a negative figure is a ring that runs faster when hot). 28 uA is near the middle of the three corners.

## Result

The vco bench measures the drift with the bias cell in place at -40 C, the corner's temperature and 125 C. Each target is held at its band's integral count, and the fine codes that the loop would reach at either end of the range are measured too. drift_pct is the highest over the lowest frequency, less 1, in the worst band that the ramps from any target visit. drift_margin_pct is the fine range (fine 0 with integral 0 over fine 15 with integral 63, less 1) less the larger coarse step to a neighbour's centre less twice the drift, for the worst target.

| Corner | drift_pct | Worst target | Fine range | Coarse step | drift_margin_pct |
|---|---|---|---|---|---|
| tt | 3.96 | 5.0 GHz (coarse 3, fine 10) | 41.4 | 14.7 | 18.8 |
| slow | 8.25 | 5.0 GHz (coarse 5, fine 9) | 42.0 | 10.8 | 14.7 |
| fast | 1.69 | 6.5 GHz (coarse 3, fine 4) | 41.8 | 18.8 | 20.0 |

All figures are percent, from the schematic, in the vco bench (`signoff sim signoff/anktune.toml vco --corner NAME`). The margin row is the worst target's. The slow corner is the least compensated. Its ring still runs faster when cold, and the ramp from 5.0 GHz crosses fine 9 to 13.
