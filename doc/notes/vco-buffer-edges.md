# Output buffer: slow rising edge at the slow corner

## Cause

The first buffer had three inverters (2, 7 and 26 PMOS fins). A single ring run at the slow corner outside the vco bench, with the load scaled to 60 fF, gave a 20/80 rise time of 92 ps and a fall time of 37 ps (schematic), against 25 ps into 50 fF. The last stage was too weak for the load, and its PMOS was the weaker half at ss and 125 C.

## Fix

Four inverters with a taper of about three a stage, ending in 72 PMOS and 56 NMOS fins. The buffer is now non-inverting. The first stage stays at two fins a side, so the ring node sees the same load as before. The vco bench prints the slower edge as clk_edge_ps.
