# Logic: trim band without room

In the logic bench (model, test parameter files) the cold start at tt and M = 10 took 38.7 us, against 33 us at the other ratios and a limit of 40 us.

Cause: the trim then ran in the neighbour band that the step measurement had left the loop in. There the accumulator sat at 58.7 codes, too close to the top for the shift, so the trim went back to the first band and averaged a new base there.

Fix: the trim runs first, in the band that the search centred, where the accumulator sits within about half a fine step of mid code and has room for the shift. Its base average is also the step measurement's first reading. The neighbour is visited once, for the second reading.
