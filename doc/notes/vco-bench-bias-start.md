# VCO bench: starting the bias cell inside a ring run

The ring runs now take their starving bias from the bias cell. Ring runs skip the operating point, so every run first solves the bias cell's operating point alone at its temperature, with the pump's reference diode on ibias, and starts the cell's nodes from those levels.

## Causes

- vprop fed from the bias cell's own vcm through the loop filter's R did not settle. When the ring and the devices' internal nodes start, the vcm regulator is kicked, and it recovers over far longer than a run. At tt, vprop averaged 17 to 28 mV below its DC level over the measured periods in four tries, and the run failed.
- A capacitor to vdd takes its initial charge from the node levels of the .ic line, and vdd was not on it. Every such capacitor started charged to its node level alone, so at the first step pptat sat at 1.18 V, above the supply. The PTAT core fell to its zero-current state and restarted only on its 0.1 uA trickle. vstn_quiet, on its 10 pF, hid this in the short runs, where it moved by 1 to 2 mV in a few nanoseconds. The 29 ns run that reads Kvco through the divider at the fast corner saw the ring slow down by 400 MHz and printed -2451 MHz/V.

## Fixes

- vprop comes from a source at the bias cell's vcm level at the run's temperature, which stands for the pump holding vprop at vcm. The drift table therefore includes the movement of vcm with temperature.
- The supplies are on the .ic line. In the same 29 ns run at the fast corner, vstn then returned to its DC level within 1 ns and the ring held 5.9646 GHz within 0.1 MHz from 1 to 7 ns.
