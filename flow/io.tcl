# PINS
# The ring, its dither cell and its banks lie on one side of the logic, so the dither clock and the
# bank codes leave the block on its right edge, beside each other. The dither domain then gathers
# there, which keeps its clock tree, and with it the half-period path to the banks, short.
set_io_pin_constraint -region right:* -pin_names {dither_clk fine* integ*}
