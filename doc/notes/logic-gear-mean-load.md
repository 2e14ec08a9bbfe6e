# Logic: a mean load that pulled a slewing accumulator back

In the logic bench (model, tt test parameters) the register-traffic case voided its step measurement in a second cold start, while the same cold start without traffic did not. Its second reading's window had 28 late decisions of 256 and the accumulator rose 0.1 code through it.

Cause: every gear stage ended by loading the accumulator with its mean over the stage. When the accumulator is still slewing, the mean lies half way back along the slew, so each load undid half the progress, and a residue of about 0.1 code reached the tracking gain. A check that voided readings with fewer than 1/8 of the decisions of one sign, added for the trim, then voided this one.

Fix: a stage loads its mean only when its decisions balanced (3/8 to 5/8 late). The step measurement is voided only by a pinned accumulator, and the trim's check for a slewing accumulator needs fewer than 1/32 of the decisions of one sign.
