# PFD: reset pulse too long at the slow corner

The reset path is the NAND of up and dn followed by inverters that drive the four reset gates. The reset pulse must lie between 25 and 60 ps at every corner and stay longer than the pump's switch turn-on.

## Cause

With three inverters in the reset path the pulse was 51.6 ps at tt, 77.0 ps at slow and 35.8 ps at fast (scratch runs with 1 fF loads, schematic). Gate delay changes by a factor of about 2.2 between the slow and fast corners, and the window 25 to 60 ps allows 2.4, so the pulse must be centred near 39 ps at tt.

## Fix

We removed two inverters, leaving the NAND and one two-fin inverter. The pulse became 39.3 ps at tt, 57.9 ps at slow and 27.8 ps at fast in the same scratch runs. The pump bench measures the pulse again with the real pump load on up and dn.

Later, with the pump's switches grown to 16 and 12 fins and the BBPD's balance point near zero, the pump bench gave 24.3 ps at the fast corner (schematic), just under the window. We made the reset inverter single-fin, which lengthens the pulse by a few picoseconds at every corner.

## Reset input

The PFD's reset input (clear) puts a two-fin pmos in series with the NAND's pull-up and a one-fin nmos across its pull-down. The series device slows the end of the pulse a little. With the reset input in place, the pump bench gave 55.6 ps at slow and 26.0 ps at fast with its earlier drive at code 7, against 55.1 and 25.7 ps before. With the drive of the top and at code 8 (pump bench at commit 8993854, schematic) the pulse is 37.1 ps at tt, 55.2 ps at slow and 26.0 ps at fast. The fast corner still clears 25 ps by about 1 ps only.
