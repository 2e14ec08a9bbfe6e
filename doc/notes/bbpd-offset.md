# BBPD: offset over 1 ps at the slow corner

The BBPD's offset is found by the pump bench from the balance points of eight mismatch seeds. We take three times the root mean square of their distance from the mismatch-free balance point.

## Cause

With an eight-fin input pair, a four-fin inverter for the complement of div and an eight-fin tail, the pump bench gave 0.26 ps at tt and 1.34 ps at slow (schematic). Two of the eight seeds moved the balance point by 0.74 and 0.93 ps at slow. The edges of div are slower there, and the inverter that makes the complement of div adds the spread of its own delay.

## Fix

The input pair went to 16 fins and the tail to 16 fins, and the inverter to eight fins a side. The budget of 25 transistors is not touched, because only sizes changed.

This was not enough at the slow corner. The next pump bench run gave 1.26 ps there (schematic), with seeds 1, 2 and 6 at -0.51, +0.78 and +0.59 ps, so the input pair is not the main contributor. The offset stays unmet at the slow corner. The next step is to find the dominant device by drawing the seeds' shifts into one cell group at a time (latch, precharge, inverter) before sizing again.

## With the divider's drive

Since the pump bench drives fdiv as the counter does, with a slower edge, the figure is 1.61 ps at tt, 2.10 ps at slow and 1.27 ps at fast (pump bench at commit 8993854, schematic). Every seed's balance now lies above the nominal one, so most of the figure is a common shift of the seeds from the nominal balance. About the seeds' own mean, three sigma is 0.83, 1.36 and 0.61 ps. The shift suggests that the threshold spread slows the complement inverter on average, which a slower fdiv edge turns into more time; this has not been checked device by device.

## Over 64 seeds

The mismatch run (`make mismatch` at commit 6537ac6, schematic, tt) gives 1.41 ps over seeds 1 to 64, against 1.61 ps over the first eight. Of the 64 balances 42 lie above the nominal one, with a mean of +0.15 ps, and three sigma about the seeds' own mean is 1.35 ps. The common shift seen with eight seeds was mostly their draw, and the spread alone misses the 1 ps budget.
