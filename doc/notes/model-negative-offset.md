# Loop model: a negative PFD-pump offset sent time backwards

## Cause

The first model runs on the pump bench's figures at tt stopped at 1 ns on the model's assertion that time would go back (from 1.000 ns to 0.990 ns). The pump bench gives the PFD-pump balance as -10.4 ps, so the PFD balances with fdiv ahead of the reference. The model placed the PFD's event at each reference edge plus the offset, which for a negative offset lies before the edge being handled.

## Fix

A detector with a negative offset (PFD or BBPD) now gets its event when its reference edge is drawn, one period ahead, and one with a positive offset at the edge itself. A model test runs both detectors ahead of the edge, and checks that a BBPD offset of plus and minus 3 ps moves the settled phase error by 6 ps.
