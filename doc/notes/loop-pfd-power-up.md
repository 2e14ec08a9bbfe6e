# Loop deck: PFD wakes with an output active

In the first transistor loop runs vprop rose to 0.67 V before the first reference edge, and the loop spent its first 60 ns recovering.

- Cause: the PFD's flip-flops are dynamic stages held by weak keepers. In the operating point both keeper loops rest at their balance point, and one falls to an active output once the run starts. With no edge to reset it, the pump drives vprop to the rail. The same can happen in silicon at power-up.
- First fix, in the bench only: the deck started the PFD idle with initial conditions on up and dn. A .nodeset did not hold it, and initial conditions on the keeper nodes stopped the operating point converging at the fast corner.
- Fix: the PFD has a reset input (clear, top port pfd_rst). High, it pulls the reset NAND's output low, so both flip-flops are held idle with a single static state. The logic holds it while the dividers are held and lets it go on a falling edge of ref_clk, in the low half before the first compared edge. The operating point now needs no initial condition on the PFD, and the deck's .ic on up and dn is gone.

The reset pulse with the pump's real load, from the pump bench with the reset input in place (schematic): 55.6 ps at slow and 26.0 ps at fast, against 55.1 and 25.7 ps before. The series pull-up adds less than half a picosecond, and the pulse stays within 25 to 60 ps.
