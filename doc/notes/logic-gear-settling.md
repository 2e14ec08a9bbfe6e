# Logic: gears that left the preload error in place

In the logic bench (model, test parameter files), the step measured at tt and M = 10 was 26.4 codes against the model's 31.5, and the trim at slow and M = 11 was three codes below the ideal one. The errors appeared wherever the carry's step differs much from the 24 codes that the preload uses (coarse codes 0 to 2).

Cause: after a preload the gain fell from 2^-4 by one step every 16 cycles. The slew over the whole descent is about two codes, so a preload error of 7.5 codes was still being slewed at the tracking gain while the averages ran, and each average read a moving accumulator.

Fix: the fast gain now holds until the decisions of a 32-cycle window balance, and each stage of the descent ends by loading the accumulator with its own mean. The steps then agree with the model's within 0.05 code at every corner and ratio.
