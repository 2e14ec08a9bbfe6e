# Bias: offset of the vcm regulator

vcm is held by a shunt regulator. A pmos mirror feeds a fixed 40 uA into vcm, and a differential pair compares vcm with vref (the core current through Rcm) and drives an nmos shunt to ground.

## Cause

With RVT loads and an RVT shunt the amplifier's balanced output sat about 0.1 V below the gate voltage that the shunt needs. With a gain near ten this left vcm 7 to 15 mV above vref, and the offset moved with the corner.

## Fix

We made the loads and the shunt LVT, so the balanced output and the shunt's gate voltage nearly coincide. The offset is now 1 to 4 mV at the three corners (scratch runs of the bias cell alone, schematic). Rcm was then set so that vcm is centred at 0.35 V.
