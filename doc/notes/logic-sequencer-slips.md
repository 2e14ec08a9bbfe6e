# Logic: three sequencer slips

Three small faults of the start-up sequencer, each found by reading the RTL and then shown in the anktune_ctrl unit bench.

## A start from manual mode went to idle

Cause: a control write with start = 1 and manual = 0 in manual mode met the idle branch first, whose condition was "manual mode and manual now 0", so calibration never started.

Fix: the idle branch leaves a start write alone, and the start branch takes it.

## 128-cycle gear stages never loaded their means

Cause: the balance window of a stage, 3/8 to 5/8 of its 2^stage decisions, was worked out in 9 bits. With stage = 7, 5 x 128 = 640 wrapped to 128, the upper bound fell to 16 against a lower bound of 48, and no stage after the settling window loaded its mean.

Fix: the bounds are worked out in 10 bits.

## fdiv lost after the search ended as a trim fault

Cause: only the first unit-size count and the search counts checked for an empty window. A count of 0 in the second unit-size window went unnoticed and made unit_count equal to the first count, about twenty times too large. The sequence went on into the gain trim, which ended with cause 3, and so did a loss at any later point up to the trim.

Fix: every search, unit-size, trim and step-measurement window that saw no fdiv edge ends in cal_fail with cause 2, and so does an acquisition whose 128 cycles at the fast gain saw none. A window is told empty by a flag set at any change of the count during it, because a 4096-cycle trim window counts 4096 edges in lock, which is 0 in 12 bits. A count that stops part-way through the second unit-size window still gives a wrong unit_count, and the acquisition check then ends the sequence with cause 2.

The unit bench (`bash tb/build.sh unit`, behavioural loop, commit d965793) checks each case: a start written in manual mode enters the reset state and locks, a cold start with stage = 7 locks with at least one mean loaded after the settling window, and fdiv stopped between the unit counts, part-way through the second, at the start of acquisition and in the trim ends with cause 2 from unit size, acquisition, acquisition and gain trim. Each check fails with its fix taken out.
