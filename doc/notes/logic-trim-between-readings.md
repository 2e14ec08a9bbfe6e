# Logic: trim change between the two step readings

After the gears were mended, the logic bench (model, test parameter files) still measured the fast corner's steps 0.2 code off the model's, with the same sign in the four ratios. The first reading was 0.44 code below the ideal lock point and the second 0.22 code below it.

Cause: the new trim code was applied between the two readings. The model's PFD and pump balance with a 12 ps offset, so vprop sits below vcm by an amount proportional to Icp. Going from code 8 to code 3 moved vprop by about 2.5 mV, which is 0.2 integral code at the fast corner's gain.

Fix: the trim code found is held back until the second reading has been taken, so both readings see the same vprop.
