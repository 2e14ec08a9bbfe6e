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

The 500 ps given to the host is a requirement on it. In the run at commit c8fb112, before the dither clock, a register write into the accumulator was the slowest path at the slow corner, so a host that needs more than about 580 ps after the rising edge would break timing.

## Results

From `ANKTUNE_FLOW_CORES=2 signoff sim signoff/anktune.toml flow --out build/flow` at commit 4b9a009, on 2 of the machine's 8 cores while other jobs shared it. The RTL is the one before the repair of the dither path, so the slack misses. The slacks are the flow's final timing on the routed layout with OpenRCX parasitics (extracted layout) and the 5% derate.

| Figure | Value |
|---|---|
| Worst setup slack, slow | -814.6 ps |
| Worst hold slack, slow | 50.6 ps |
| Worst setup slack, fast | -69.2 ps |
| Worst hold slack, fast | 21.7 ps |
| Violations (routing DRC, antennas, slew, capacitance, fanout) | 0 |
| Derate read back from the flow's final SDC | 5% |
| Flops | 1059, every one a DFFASRHQNx1 |
| Cells | 16459 |
| Die | 62.6 x 62.6 um |
| Cell area, core area | 1788 um2 of 3664 um2 (49%) |
| Wall time | 26.0 min |
| CPU | 46.8 CPU-minutes |

flow_violations and flow_derate are met, and flow_slack is missed. The worst path runs in the dither domain from integral.dither.flag_seen to integral.dither.integ[48], and arrives at 1428 ps against 613 ps required at slow. The crossing from integral.accumulator[0] to the same flop misses by 746.5 ps. These are the paths that the repair of the dither domain must shorten.

![Routed logic, M2 to M7](../plots/flow_routed.png)

doc/plots/flow_routed.png is drawn by `make flow-plot` (flow/plot.py) from that run's 6_final.gds.

## Run time

The detailed router still takes most of the run. The CPU of each step of the run above, from the flow's logs:

| Step | Wall (min) | CPU (min) |
|---|---|---|
| Synthesis | 1.0 | 0.9 |
| Floorplan, taps, power grid | 0.5 | 0.5 |
| Placement and its repair | 2.1 | 2.8 |
| Clock tree and its repair | 0.7 | 1.1 |
| Global routing, pin access included, and its repair | 2.4 | 4.5 |
| Detailed routing | 18.1 | 35.4 |
| Fill and final report with extraction | 0.9 | 1.2 |
| Sum | 25.7 | 46.4 |

Pin access takes 3.0 CPU-minutes in detailed routing, and global routing has already spent 3.2 on its own pin access. The first pass leaves 3542 violations (10.6 CPU-minutes), and the next passes leave 362, 283, 11 and none (12.1, 6.1, 2.9 and 0.1 CPU-minutes). Global routing ends with no overflow, and its demand is 55% of the adjusted M2 and 49% of M3.

We aimed at half of the 54 CPU-minutes that the flow took on 8 cores at commit 39d9118 (40 of them in the detailed router), and reached 46.8. The run at commit c8fb112, with the platform's adjustment of a quarter, took 51 CPU-minutes on 2 cores, and its detailed router left 3906 violations after the first pass and reached none at the seventh. With half of each layer held back, the router reaches none at the fifth pass, and takes 35.4 CPU-minutes against the 40 of the run at 39d9118. The rest is set by the netlist. Each of the 1059 flops brings a clock inverter and a tie cell, because the kit's only flop with an asynchronous reset is a rising-edge flop with set, reset and an inverted output. A leaner logic, with fewer flops and fewer of them reset, is the way to the other half.

In a pin access run on the placed design at commit c8fb112, a power grid with one M1 to M2 rail via every 1.08 um (add_pdn_connect -cut_pitch) instead of a via array along each rail had a tenth of the V1 shapes but took the same 94 s, so it was not kept. A lower utilization, cell padding, clock nets from M4 up and other router settings have not been tried. No constraint, derate or repair margin was changed for run time.

## Planted fault

tests/faults/flow_period_in_ns.patch writes the fdiv period as 2, in ns, where the SDC counts in ps. fdiv and the Gray count crossing are then timed against 2 ps. It is the [[fault]] entry flow_period_in_ns, aimed at flow_slack, so the sign-off runs the flow once more on a patched copy. In a copy of commit c8fb112 with the patch applied, `signoff sim signoff/anktune.toml flow` gave a worst slack of -0.723 ns (setup at slow, in the fdiv counter), so flow_slack failed, while flow_violations (0) and flow_derate (5%) held. That run took 27.3 minutes on 2 cores. The fault has not been run since. Note that while the clean run misses flow_slack, the fault cannot turn a passing row into a failing one, so the faults check counts it as not caught until the dither path is repaired.

## Not checked here

- The flow's KLayout DRC (`make drc`) is not run, and `make lvs` fails as installed, so the routed logic has no LVS. The violations count is the detailed router's DRC, the antenna check and the final electrical rules.
- OpenSTA warns (STA-1111) that some arcs of the XOR, XNOR and half-adder cells in the fast library have no match in the slow library, which was read first. We have not checked how it times those arcs at the fast corner.
- The clock tree's latency and skew are not judged by any row.
- In a CI run the flow's threads share the cores with the other benches, so its wall time there is not the one above.
