# Logic: trim read while the ring moved

A logic bench case that moves the ring by 21 codes as the trim starts (model, tt test parameters) ended in cal_fail with cause 3. The trim's first average had been taken before the accumulator moved, and the second one while it was still slewing at the tracking gain below the top rail, so the shift read 31.4 codes against about 1.8. No average had pinned, so the repeat in the neighbouring band never ran.

Cause: an accumulator that is slewing toward a rail at 2^-11 codes a decision takes thousands of cycles to reach it, and the gears had left the fast gain after their limit of 16 settling windows with the decisions still one-sided.

Fix: a trim average whose decisions are nearly all of one sign (under 1/32 or over 31/32 of the window late) is treated like a pinned one, and the trim is repeated once in the neighbouring band toward which the accumulator moved. The settling limit is 32 windows, 64 codes of slew at the fast gain, so that it covers the whole integral span. The case now repeats the trim in the band above and locks with the trim one code from the ideal.
