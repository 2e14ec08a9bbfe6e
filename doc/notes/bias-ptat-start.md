# Bias: the PTAT core lost its time step during the supply ramp

The bias cell has a second core for the ring's starving current. Two nmos_rvt devices at 8:1 current density run in weak inversion, so their gate-source difference is n kT/q ln 8, and that difference over Rptat (14 kOhm) sets a current proportional to absolute temperature. A pmos_slvt mirror closes the loop, and a 2 MOhm resistor from vdd to the diode's gate starts it.

## Cause

In scratch runs of the bias cell alone (schematic, 100 ns supply ramp, 0.5 ns step, the pump's reference diode on ibias), the first cut of the core without rail capacitors lost its time step at ff, 0.735 V and -40 C, 56 ns into the ramp, on the threshold difference core's ngate node. The same run passed with a 0.2 ns step, and the cell without the PTAT core passed at 0.5 ns. The PTAT loop has only the devices' own capacitance on its two nodes, so it regenerated faster than the step as the supply crossed its threshold.

## Fix

50 fF rail capacitors on both nodes of the PTAT core (nptat to vss, pptat to vdd), as on the threshold difference core. The same ramp then reached its end at all nine combinations of tt, slow and fast with -40, 25 and 125 C. The core current was 5.5, 7.0 and 9.4 uA at tt, 4.6, 5.8 and 7.6 uA at slow, and 7.0, 8.9 and 12.0 uA at fast, for -40, 25 and 125 C, and vcm stayed at 0.341 to 0.367 V.
