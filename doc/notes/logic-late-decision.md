# Logic: bb_late too late for the integral path

In the first runs of flow/run.sh on the RTL of commit 062ff15, the path from bb_late to the integ flops missed setup by 1.33 ns at the slow corner (timing after clock tree synthesis, 5% derate). bb_late is valid 1 ns after the rising edge and is taken on the falling edge, so the logic behind it has about 1 ns. The path through the accumulator's add, the overflow test, the stored-step subtraction, the clamp, the sigma-delta's add, the unit count and the thermometer took about 2.5 ns. Every other endpoint of bb_late met with 300 ps or more.

## Cause

The decision entered at the head of the integral path, so everything the accumulator computes in a cycle waited for it.

## Fix

integral_path now computes both outcomes of the decision from the registered state (the generate block outcome, index 1 for a raise and 0 for a lowering), each with its own overflow, preload, clamp, dither carry and thermometer, and bb_late only selects between them at the flops. sigma_delta takes the two candidate fractions, returns both carries and keeps the residue of the one that was picked. The registers, their names and their reset values are unchanged.

The new RTL was checked against the old with Yosys (read_slang, proc, flatten, async2sync, equiv_make, equiv_simple, equiv_induct), which proved all 168 equivalence points of integral_path. The same check fails when the residue keeps the other candidate. The logic bench and the reset test gave output identical to the old RTL, and the unit benches pass. The loop bench, which co-simulates the RTL, was not rerun.

In the flow run of the note "Logic through the stock flow", the path from bb_late now meets with margin, and the worst setup path at slow is a register write into the accumulator.
