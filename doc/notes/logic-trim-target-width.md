# Logic: trim target beyond its register

The pump's calibration current is now 2.39 uA at tt (pump bench, schematic, in the note "Charge pump: calibration step too small to read"). That is 0.44 of a trim step at code 8, against the 7/64 of the design ratio. The same crossover then needs a trim target about four times the design's 1152 (1152 x 0.44 x 64 / 7 = 4634 by the design ratios), so a target for 9.2 MHz of closed-loop bandwidth no longer fits below 4096.

Cause: the target register held 12.4 fixed point, whose largest value is 4095.94, so the budget stopped with an error instead of writing the target.

Fix: the register keeps its 16 bits and holds 14.2 fixed point. Targets up to 16383.75 fit, in steps of 0.25 (0.005% at 4700). The trim compares the same 40-bit products as before, with the target placed two bits higher, so the arithmetic stays exact. The reset value is still 1152.0 (0x1200), and the budget writes target_code in 14.2. The anktune_ctrl unit bench runs a cold start with a calibration current of 0.44 trim steps and a target of 4637.6, and checks that the trim lands within one step of the code that meets it. The logic bench runs a cold start at tt with the model's calibration current scaled to 2.39 uA and the target scaled alike (4366.0).
