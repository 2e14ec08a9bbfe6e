# VCO: temperature drift at fixed codes is three times the budget

The band plan allows 6% of frequency drift at fixed codes over -40 to 125 C, and sizes the fine range from it (fine range at least the coarse step plus twice the drift).

## Cause

The vco bench measures the drift at the codes of the 6.0 GHz case (integral code 32, vprop at vcm), moving only the temperature:

| Corner | Own temperature | At -40 C | At 125 C |
|---|---|---|---|
| tt | 25 C | +11.2% | -10.2% |
| slow | 125 C | +19.8% | |
| fast | -40 C | | -20.5% |

These come from the schematic, in the vco bench runs listed in the design note. The on-current of the ASAP7 devices at 0.7 V falls by 15% (NMOS RVT) to 25% (PMOS RVT) from -40 to 125 C, and the ring follows it. The footers are lightly starved by design, so the bias current does not set the frequency and cannot correct it.

## Status

Not fixed in the oscillator. The fine range (about 37%, 15 steps of 2.0 to 2.5%) holds the target within one coarse code for a drift of about 10% either way from the band centre after a coarse step of up to 17%, which is half the measured drift from either end of the temperature range. A remedy needs a change of the plan, such as band steps of the coarse code while tracking, or a starving bias whose current rises with temperature. The temperature ramp rows of the loop model depend on this figure.
