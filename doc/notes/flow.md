# Logic through the stock flow

The control logic (anktune_ctrl with integral_path and sigma_delta) goes through the stock ORFS flow for asap7 in $FLOW_HOME, from synthesis to a routed GDS. flow/run.sh takes the output folder as its argument and calls the flow's Makefile with flow/config.mk and flow/constraint.sdc. The tools take as many threads as the machine has cores (`nproc`), and ANKTUNE_FLOW_CORES gives fewer where the machine is shared.

The flow bench (bench/flow.py) is a command bench of the sign-off. It runs flow/run.sh in its run folder and reads the figures back from the flow's own reports, so `signoff run` judges the rows flow_violations, flow_slack and flow_derate in every CI run. The flow times the logic at its own slow and fast libraries, so the bench has no corners and runs once, under the rows' corner tt. `make flow` runs it alone (`signoff sim signoff/anktune.toml flow --out build/flow`), and `make flow-plot` draws the routing from that run.

Yosys reads the SystemVerilog through its built-in read_slang and maps it at the slow library (CORNER = WC). Placement, clock tree, repair and the final report load both library corners (CORNERS = slow fast, with the WC and BC NLDM files), so every repair and every slack sees both.

## Figures of the bench

| Figure | Meaning |
|---|---|
| violations | Sum of the five counts below (row flow_violations) |
| route_drc | DRC violations left by the detailed router |
| antenna_nets | Nets that break the antenna rule after repair |
| max_slew_pins, max_cap_pins, max_fanout_pins | Electrical rule violations of the final timing |
| slack_ns | Smallest setup or hold slack at slow and fast (row flow_slack) |
| setup_slack_slow_ns and the three others | Worst slack of each check at each corner, from the corner report that flow/corner_slack.tcl writes |
| derate_pct | Smallest global derate in the flow's final SDC, where any delay left underated counts as 0 (row flow_derate) |
| flops | Sequential cells (flip-flops, latches, clock gates) instantiated in the final netlist 6_final.v |
| cells | Standard cells after the final stage, taps included, from the flow's metrics |
| cell_area_um2, core_area_um2 | Cell and core area from the flow's metrics |
| flow_minutes | Wall time of the flow |
| cpu_min | CPU of the bench and of every process it waited for, user and system |

The worst slack of each check must agree with the flow's own worst-slack metrics to 1 ps, or the bench fails. A missing or unread report, netlist or SDC fails the bench too.

## Floorplan and routing

We used a square core at 45% utilization, a 1 um margin and a placement density of 0.5, with the platform's power grid (M1 and M2 rails, M5 and M6 stripes) and its pin layers (M4, M5). Timing repair stops at the worst 5% of failing endpoints and skips the last gasp, to bound the run time when a constraint is wrong. Hold is repaired to 20 ps.

The dither clock and the bank codes (fine, integ) leave the block on its right edge, beside each other (flow/io.tcl), as they would face the ring, its dither cell and its banks. Only inputs get a port buffer. The bank flops hold their codes inverted, so the kit's inverted flop output drives each bank port with no inverter and no buffer. A bank code is then a clock tree and one flop from the dither clock's port, and the clock tree stays short because the dither domain gathers by the pins.

Global routing counts on half of each layer's tracks (ROUTING_LAYER_ADJUSTMENT = 0.5). The platform's own FASTROUTE_TCL gives it three quarters, and is set empty so that the flow applies our adjustment. Without that script the clock nets route on the signal layers, M2 to M7. The flow clones the clock inverter of every negative-edge flop next to its flop, which leaves about a thousand one-sink clock nets, and these stay on M2 and M3 instead of climbing to M4.

## Constraints

The SDC is in ps and fF. Every ref_clk register runs on the falling edge, so the paths from inputs to registers and from registers to outputs are half a period long. The combinational read from reg_addr to reg_rdata has a whole period.

| Item | Value | Reason |
|---|---|---|
| ref_clk | 4000 ps | 250 MHz reference |
| fdiv | 2000 ps | the divided clock reaches about 500 MHz during the band search |
| dither_clk | 570 ps | the sigma-delta's clock, the ring over 4 at 7.0 GHz, the top of the band plan's range |
| Derate | 0.95 early, 1.05 late | on cell and net delays of every path, at both corners |
| fdiv to ref_clk | set_max_delay -ignore_clock_latency 2000 ps, no hold check | the Gray count crosses through two flops between unrelated clocks, and one fdiv period keeps the bits within one count of each other |
| ref_clk to dither_clk | set_max_delay -ignore_clock_latency 570 ps, no hold check | the fine code and the accumulator are taken two dither periods or more after they change, once their flag has passed two flops |
| dither_clk to ref_clk | false path | only the bank outputs leave the dither domain |
| rst_n to fdiv and dither_clk flops | false path | div_rst holds the dividers, and the dither clock behind them, from reset until the sequencer releases them, so both clocks are still when rst_n rises |
| bb_late | 1000 ps after the rising edge | the BBPD's decision is valid 1 ns after its compare edge |
| reg_addr, reg_wdata, reg_we, rst_n | 500 ps after the rising edge | the host's flops on the rising edge beside the block |
| Outputs | 1000 ps before the rising edge, 2 fF | codes change on the falling edge and must settle at the banks and the pump before the PFD and the BBPD compare |
| fine and integ | 285 ps before the next dither edge | the banks follow the dither clock and settle within half its period |
| Watchdog (toggle_sync, toggle_seen, toggle_new, count, flag) | set_max_delay 360 ps | the watchdog also runs at the top of the band search, about 11 GHz, past the dither clock's 7.0 GHz |

The 500 ps given to the host is a requirement on it. In the run at commit c8fb112, before the dither clock, a register write into the accumulator was the slowest path at the slow corner, so a host that needs more than about 580 ps after the rising edge would break timing.

## Results

From `ANKTUNE_FLOW_CORES=4 signoff sim signoff/anktune.toml flow --out build/flowE` at commit 18d50a3, on 4 of the machine's 8 cores while another flow run shared it. The slacks are the flow's final timing on the routed layout with OpenRCX parasitics (extracted layout) and the 5% derate.

| Figure | Value |
|---|---|
| Worst setup slack, slow | 39.9 ps |
| Worst hold slack, slow | 49.5 ps |
| Worst setup slack, fast | 149.9 ps |
| Worst hold slack, fast | 19.1 ps |
| Violations (routing DRC, antennas, slew, capacitance, fanout) | 0 |
| Derate read back from the flow's final SDC | 5% |
| Flops | 1198: 781 DFFASRHQNx1 with set and reset, 417 DFFLQx4 without |
| Cells | 13838 |
| Die | 59.8 x 59.8 um |
| Cell area, core area | 1598 um2 of 3323 um2 (48%) |
| Wall time | 13.4 min |
| CPU | 39.8 CPU-minutes |

Every flow row is met. The worst setup path at slow is the bank output fine[1]: 125 ps of dither clock tree and 120 ps from the flop's clock to its output, against the 285 ps that half a dither period leaves. The worst hold path at fast is the Gray count's synchronizer in the ref_clk domain.

The repair of the dither path took these runs, each the same command at the commit named:

| Commit | Change | Worst setup slack at slow | Where |
|---|---|---|---|
| 39d9118 | before the repair | -812.8 ps | the 12-bit residue add and the thermometer decode inside the dither domain |
| 33c446f | codes prepared in the ref_clk domain, the residue added in 2-bit segments, the watchdog's Johnson count | -29.4 ps after global routing | bank outputs, through a flop, its inverter and a port buffer |
| cdc1d1f with the port setting of 0a81421 alone (not kept) | only inputs get a port buffer | -9.6 ps | the watchdog count at 360 ps, through the toggle compare |
| 0a81421 | bank flops hold their codes inverted | -3.3 ps | the watchdog count, as above |
| e8b7708 | the toggle compare in a flop of its own | +14.9 ps | bank outputs, with a 159 ps clock tree |
| 18d50a3 | the dither clock and the bank codes on one edge | +39.9 ps | bank outputs, with a 125 ps clock tree |

The figure at 33c446f is from global routing, because that run was stopped in detailed routing. The dither clock tree's latency at the bank flops fell from 159 ps at e8b7708 to 125 ps at 18d50a3. Between the runs at 0a81421 and e8b7708, whose logic differs by one flop, the clock tree's average sink wire length went from 44 to 89 um, so the bank outputs' slack depended on where the placer put the dither flops. The pins keep them together.

![Routed logic, M2 to M7](../plots/flow_routed.png)

doc/plots/flow_routed.png is drawn by `make flow-plot` (flow/plot.py) from the 6_final.gds of the run at commit 18d50a3.

## Run time

The detailed router still takes most of the run. The CPU of each step of the run at commit 18d50a3, from the flow's logs:

| Step | Wall (min) | CPU (min) |
|---|---|---|
| Synthesis | 0.5 | 0.5 |
| Floorplan, taps, power grid | 0.4 | 0.4 |
| Placement and its repair | 1.4 | 2.1 |
| Clock tree and its repair | 0.5 | 0.7 |
| Global routing, pin access included, and its repair | 1.2 | 3.6 |
| Detailed routing | 8.4 | 31.2 |
| Fill and final report with extraction | 0.8 | 1.0 |
| Sum | 13.2 | 39.6 |

The first pass of the detailed router leaves 3008 violations (8.4 CPU-minutes), and the next passes leave 454, 305, 21 and none (10.6, 5.8 and 3.1 CPU-minutes for the three after the first).

We aimed at half of the 54 CPU-minutes that the flow took on 8 cores at commit 39d9118 (40 of them in the detailed router), and reached 39.8. The run at commit c8fb112, with the platform's adjustment of a quarter, took 51 CPU-minutes on 2 cores, and its detailed router left 3906 violations after the first pass and reached none at the seventh. With half of each layer held back the router reaches none at the fifth pass. The leaner control logic took the final cells from 16459 to 13838, although the dither repair added flops, and the detailed router from 35.4 to 31.2 CPU-minutes. A run at 35% utilization and a placement density of 0.4 (commit 18d50a3 with those two settings) still left 2798 violations after the first pass, so it was stopped there and not kept.

In a pin access run on the placed design at commit c8fb112, a power grid with one M1 to M2 rail via every 1.08 um (add_pdn_connect -cut_pitch) instead of a via array along each rail had a tenth of the V1 shapes but took the same 94 s, so it was not kept. Cell padding, clock nets from M4 up and other router settings have not been tried. No constraint, derate or repair margin was changed for run time.

## Planted fault

tests/faults/flow_period_in_ns.patch writes the fdiv period as 2, in ns, where the SDC counts in ps. fdiv and the Gray count crossing are then timed against 2 ps. It is the [[fault]] entry flow_period_in_ns, aimed at flow_slack, so the sign-off runs the flow once more on a patched copy. In a copy of commit c8fb112 with the patch applied, `signoff sim signoff/anktune.toml flow` gave a worst slack of -0.723 ns (setup at slow, in the fdiv counter), so flow_slack failed, while flow_violations (0) and flow_derate (5%) held. That run took 27.3 minutes on 2 cores. The fault has not been run since. Note that while the clean run misses flow_slack, the fault cannot turn a passing row into a failing one, so the faults check counts it as not caught until the dither path is repaired.

## Not checked here

- The flow's KLayout DRC (`make drc`) is not run, and `make lvs` fails as installed, so the routed logic has no LVS. The violations count is the detailed router's DRC, the antenna check and the final electrical rules.
- OpenSTA warns (STA-1111) that some arcs of the XOR, XNOR and half-adder cells in the fast library have no match in the slow library, which was read first. We have not checked how it times those arcs at the fast corner.
- The clock tree's latency and skew are not judged by any row.
- In a CI run the flow's threads share the cores with the other benches, so its wall time there is not the one above.
