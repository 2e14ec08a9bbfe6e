# Charge pump: reference current not connected

## Cause

In the first cut the DAC's diode and mirror gates were drawn on an internal net named nref, while the bias cell's current arrived on the port ibias. Nothing joined them, so the DAC had no gate voltage and the pump delivered no current. The first scratch run showed ibias at the supply rail and only the loop resistor's current at vprop.

## Fix

The diode now sits directly on the ibias port, and every DAC and amplifier tail gate uses that net.
