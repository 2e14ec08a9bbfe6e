# Loop deck: PFD wakes with an output active

In the first transistor loop runs vprop rose to 0.67 V before the first reference edge, and the loop spent its first 60 ns recovering.

- Cause: the PFD's flip-flops are dynamic stages held by weak keepers. In the operating point both keeper loops rest at their balance point, and one falls to an active output once the run starts. With no edge to reset it, the pump drives vprop to the rail.
- Fix in the bench: the deck starts the PFD idle with initial conditions on up and dn. A .nodeset did not hold it, and initial conditions on the keeper nodes stopped the operating point converging at the fast corner.
- Still open: the PFD has no reset input. A reset from div_rst, which the logic holds while the loop is open, would give it a known state in silicon too.
