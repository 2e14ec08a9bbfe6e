# VCO: duty cycle at clk_out after the footers starve the ring

## Cause

With the strongly starved footers the ring nodes fall more slowly than they rise. In the vco bench at tt (schematic, band for 6.0 GHz at integral 32) p1 was high for 48.7% of the period, and the output buffer, whose first stage had two fins a side, stretched the high time at clk_out to 52.3%. duty_error_pct was 2.45 at tt against the stretch row's 2.5, and a scratch run at the fast corner (coarse 2, fine 8, integral 32) gave 53.2%.

## Fix

The buffer's first stage has three PMOS fins against two NMOS fins, which raises its threshold so that a slow falling edge is seen earlier. In scratch runs the duty cycle at clk_out became 49.5% at tt, 48.1% at slow and 51.0% at fast. The ring node carries one fin more of gate load.
