# BBPD: metastable at the balance point

The pump bench finds each seed's balance point by bisection on the delay of div after ref, down to 0.05 ps, and then runs the PFD, pump and BBPD at that delay.

## Cause

The bench first checked that late was at a valid level 1 ns after every reference edge of the lock run. At the fast corner one seed left late at 0.207 V after 1 ns. The devices are silent in a transient, so at a delay within a few femtoseconds of the flip point nothing breaks the latch's balance, and it can hang for any length of time. The same effect made the bisection read an undecided level once at tt.

## Fix

The lock run no longer judges late, because it sits at the one input where a noiseless run can't decide. The bisection takes an undecided reading as the flip point itself. We checked the 1 ns decision time in scratch runs with div 3 ps and 6 ps off the balance point, and late was at a rail 1 ns after the edge at all three corners.
