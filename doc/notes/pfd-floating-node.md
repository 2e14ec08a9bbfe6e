# PFD: floating node at the operating point

Each flip-flop of the PFD is a dynamic stage with its data input tied high. The node that drives the output inverter (upbar, dnbar) is left floating whenever the reference or div input is low and no reset is pending.

## Cause

The first transistor run of the PFD stopped at the operating point with every internal node at NaN. A floating node has no DC solution, and gmin stepping and source stepping both failed. The same node would also drift during a long phase error, because it holds the up or down state for up to a whole period.

## Fix

We added a weak keeper pair to each stage (l=40n, one fin): a pmos from vdd gated by the output and an nmos to the stage's foot gated by the output. The node is now static in both states. The keepers are weak enough that the two-fin pull-down wins when the clock edge arrives.
