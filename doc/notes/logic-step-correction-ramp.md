# Logic: step correction under a ramp faster than the tracking slew

In the anktune_ctrl unit bench (Icarus, behavioural loop), a drift ramp of 0.0022 codes a cycle moved the corrected carry step from 24.67 to 23.67 codes, away from the loop's 24.8.

Cause: the ramp was 4.5 times the slew of the tracking gain (2^-11 codes a cycle), so the accumulator lagged the drift and kept falling for sixteen windows after the band step. The correction took that fall for a preload error. A first attempt to speed the tracking gain up by the tracking register had no effect, because the jitter rule, found once at calibration, held the shift at 11.

Fix: the correction is right for ramps below the slew, and the specification's 10 C/ms ramp moves the accumulator by about a ninth of it. The unit bench now ramps at about half the slew and stops the ramp at the step. The jitter rule is found again whenever the jitter register is written, so software can change the gain in tracking.
