# Logic: every step measurement voided

In the first cold start of the anktune_ctrl unit bench (Icarus, behavioural loop), the step measurement was voided although neither reading was pinned, and the stored step stayed at 24.0 codes against the loop's 24.8.

Cause: the difference of the two averages was held in 23 signed bits of 6.16, and its upper bound was written as 23'sd64 <<< 16. That is 2^22, which wraps to the most negative value in 23 bits, so no difference passed the range check.

Fix: the difference is 24 bits wide and so is its bound. The unit bench checks the measured step against the loop's to 0.3 code and the logic bench against the model's to 0.25 code.
