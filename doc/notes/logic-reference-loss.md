# Logic: a stopped reference left lock set

With the loop tracking, a reference that stopped left lock at 1 and lol at 0. The running count window never ended, the PFD saw only fdiv edges and vprop ran to a rail, and nothing in the logic said so.

Cause: every flag of the lock detector is a flop on ref_clk, and every check runs at the end of a window counted in reference cycles. A request raised elsewhere and synchronized into ref_clk would never land either, because its two flops need the same stopped clock.

Fix: a watchdog on the dither clock, the ring over 4, counts its edges since the last toggle of a ref_clk flop, seen through two flops. Past 16 edges it sets a flag that acts at the lock and lol ports and in the status read directly. The flag also passes two ref_clk flops and sets the sticky lol and clears lock once the reference returns. The threshold and the clears are given in the note "anktune registers".

Two details came out of the first version:

- A flag that cleared at the first toggle seen after the reference returned dropped two ref_clk edges before the ref_clk domain had cleared its lock, so the lock output went back to 1 for about 8 ns. The flag now clears at the fourth toggle seen, a reference period after the ref_clk domain has taken it.
- The dither clock stops while the dividers are held. A count frozen there at up to N + 1 (N dither edges a reference period) ran on after the release for up to N + 3 more, past 16 at a restart in the coarse search at the fast corner. div_rst now clears the count and the flag asynchronously, since there is no dither edge to clear them on.

The anktune_ctrl unit bench (`bash tb/build.sh unit`, behavioural loop) stops the reference for 100 ns in lock and checks the ports and the status read while it is stopped, lol after it returns and the relock. It checks that the count and the flag are 0 while div_rst holds the dividers at a restart and at a ratio change, and that the flag never rises with the reference running through every cold start of the bench. It also drives the dither clock of an 11 GHz and a 2.5 GHz ring in manual mode. The count peaked at 10 and 2, and a stopped reference was flagged 21 dither edges after its last falling edge at both, one more than the design's 20 because the bench samples the flag before the edge's update. The same bench with the port gating or the div_rst clear removed fails those checks. These figures are from the run at commit d5ceddd, with a 5-bit binary count, and the run at commit cdc1d1f, with the Johnson count below, gives the same peaks and the same 21 edges.

A third detail came from the flow. The watchdog runs at the top of the band search, a dither period of about 360 ps, which the flow's 570 ps dither clock does not check. The constraints now bound the watchdog's own paths (the toggle's synchronizer and compare flops, the count and the flag) at 360 ps. The 5-bit binary count needed an increment and a compare, several gates deep, between its flops. The count is now a 9-bit Johnson code: its 18 states each decode from two bits, and each step is a shift with one inverter. Whether it meets the bound is read from the flow's slack at slow (note on the flow). The count is still cleared at the same toggles and still flags at 16 edges. The flow then still missed the bound by 3.3 ps at slow (commit 0a81421), on the path from the toggle's synchronizer through its compare into every bit of the count. The compare now has a flop of its own (toggle_new), which takes only settled flops, so the count's next state starts from a flop. That moves every clear and every flag one dither edge later and leaves the count's peak unchanged. The flow's paths in the watchdog then met the bound (note on the flow).

At commit e8b7708 the unit bench gives the same peaks, 10 at 11 GHz and 2 at 2.5 GHz, and flags a stopped reference 22 dither edges after its last falling edge at both, one edge later than before.
