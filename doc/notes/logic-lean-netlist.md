# Logic: flops that needed no reset and a parallel multiply

After synthesis the control logic had 1,059 flops and 15,579 generic cells, every flop with an asynchronous reset. The ASAP7 library's only flop with an asynchronous reset brings a clock inverter and a tie cell with it, and the detailed router took most of the flow's time.

Cause: every register of anktune_ctrl sat in an always_ff with a reset, including about 400 datapath bits that are always loaded before they are used. The trim multiplied the measured shift by the unit count in one cycle (20 by 12 bits into 40), walked 16 candidates of 40 bits, and multiplied the product by 11 and 43 for its range check.

Fix:

- A register keeps its reset unless every path, manual mode included, loads it before it reaches an output, a read or a decision. The window fields, the gear stage sums, the sequencer's counts, averages, division, trim search and step correction fields, its preload values and the wait counter moved to always_ff blocks without reset.
- Control bits, every readable register (last count, unit count, shift, steps, carries), rule_shift, good_windows and the Gray count's synchronizer keep their reset. The co-simulation harness jumps into manual mode's lock windows without loading good_windows, and a window that took an unknown count in its first cycles would leave good_windows unknown in Icarus, so that the loop never locked there.
- Everything on a ring-derived clock keeps its reset: the Gray count on fdiv, the sigma-delta and the watchdog.
- The product is built by 12 cycles of shift and add, one bit of unit_count a cycle, and keeps the sign of the shift. The search then walks the midpoints between codes: code c is kept when (11 + 2c) x product < 2 x target <= (13 + 2c) x product, and below 11 or above 43 times the product the target lies over half a step past the trim's ends. A product of 2^27 or more, past twice any target, fails at once, so the walk needs 31 bits and no distance register. This gives the same code and the same failures as the old search, ties included. A script outside the project compared both rules over 280,000 random and tied cases and found no difference. The trim takes at most 12 cycles more.
- Each field has the width of its range: the measured shift 19 bits (6.12, under 64 codes either way), the product 31, the window's remaining count 12. The window sum (4096 readings of 18 bits) and the stage sum (128 readings) were already at their widths. The carry entries keep 16 bits, because they hold the same 6.10 steps as the step register, from 1 to 64 codes, and corrections move them in 1/1024 code.

| Figure | Before | After |
|---|---|---|
| Flops | 1,059 | 1,049 |
| Flops with an asynchronous reset | 1,059 | 632 |
| Generic cells | 15,579 | 12,966 |

Both columns are from `yosys -p "read_slang rtl/sigma_delta.sv rtl/integral_path.sv rtl/anktune_ctrl.sv --top anktune_ctrl; synth -flatten -top anktune_ctrl; stat"`, before at commit 0989838 and after at commit d965793, and count Yosys's generic cells, not the ASAP7 mapping. The flow was not run on the new netlist.

The logic bench (model, `signoff sim signoff/anktune.toml logic --corner tt` at commit d27e981, against `bash tb/build.sh logic` at commit 0989838) gives the same bands, trim codes and shifts as before in every case, with 0 failures, 3 cal_fail cases and a worst trim error of 6.373% in both runs. The cold starts take 0.01 to 0.02 us longer. The Icarus reset test still finds no unknown output bit. The loop bench, which co-simulates the RTL through the harness's preset into manual mode on the schematic (`ANKTUNE_WORKERS=1 signoff sim signoff/anktune.toml loop --corner tt`, RTL of commit d965793), still locks: a phase error of 5.28 ps, no count errors and 9.30% agreement with the model, in 17.6 CPU minutes. The loop bench was not run at the other corners.
