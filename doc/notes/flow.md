# Logic through the stock flow

The control logic (anktune_ctrl with integral_path and sigma_delta) goes through the stock ORFS flow for asap7 in $FLOW_HOME, from synthesis to a routed GDS. flow/run.sh takes the output folder as its argument and calls the flow's Makefile with flow/config.mk, flow/constraint.sdc and NUM_CORES = 2. The flow bench (bench/flow.py, `signoff sim signoff/anktune.toml flow`) runs it inside signoff's run folder and reads the figures back from the flow's own reports. The figures below come from that bench run. The bench has since been taken out of the signoff configuration, because the flow and its planted fault would take the CI run past 45 minutes, and `make flow` runs the same script and measurement by hand.

Yosys reads the SystemVerilog through its built-in read_slang and maps it at the slow library (CORNER = WC). Placement, clock tree, repair and the final report load both library corners (CORNERS = slow fast, with the WC and BC NLDM files), so every repair and every slack sees both.

## Floorplan

We used a square core at 45% utilization, a 1 um margin and a placement density of 0.5, with the platform's power grid (M1 and M2 rails, M5 and M6 stripes) and its pin layers (M4, M5). The flow clones the clock inverter of every negative-edge flop next to its flop, which leaves about a thousand one-sink clock nets, so clock nets may route from M2 up. Timing repair stops at the worst 5% of failing endpoints and skips the last gasp, to bound the run time when a constraint is wrong. Hold is repaired to 20 ps.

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

The 500 ps given to the host is a requirement on it. A register write into the accumulator is the slowest path at the slow corner (through the load, the dither's add, the unit count and the thermometer to integ), so a host that needs more than about 580 ps after the rising edge would break timing.

The dither clock, its crossing and the bank outputs on it were added to the SDC after the run below, when the sigma-delta moved onto the ring over 4 (note on the integral path's dither). The flow has not been run since, so the figures below are those of the logic before that change, and the new clock's paths have not been timed.

## Results

From `signoff sim signoff/anktune.toml flow --out build/flow_sim` at commit c8fb112. The slacks are the flow's final timing on the routed layout with OpenRCX parasitics (extracted layout), with the 5% derate, read from the corner report that flow/corner_slack.tcl writes in the final report step. The bench checks them against the flow's own worst-slack metrics.

| Figure | Value |
|---|---|
| Worst setup slack, slow | 78.7 ps |
| Worst hold slack, slow | 50.1 ps |
| Worst setup slack, fast | 590.0 ps |
| Worst hold slack, fast | 20.2 ps |
| Routing DRC after the detailed router | 0 |
| Antenna nets after repair | 0 |
| Max slew, capacitance and fanout violations | 0 |
| Derate read back from the flow's final SDC | 5% |
| Die | 62.2 x 62.2 um (3867 um2) |
| Cell area, utilization of the core | 1766 um2, 49% |
| Cells | 16442 |
| Run time | 28.4 min wall, 51 CPU minutes |

The cells are 1018 flops, 1032 clock inverters, 1018 tie cells for the flops' unused set pins, 2441 other inverters, 9445 gates, 715 repair buffers, 105 clock buffers and 668 taps. The detailed router took 20.4 of the 28.4 minutes. Its first pass alone takes nearly 6 minutes and leaves 3906 violations, and it reaches zero at the seventh pass. Pin access takes 1.5 minutes in global routing and again in detailed routing.

![Routed logic, M2 to M7](../plots/flow_routed.png)

doc/plots/flow_routed.png is drawn by `$PYTHON_EXE flow/plot.py build/flow_sim/spec/flow/tt doc/plots/flow_routed.png` from that run's 6_final.gds.

## Run time

The run takes 28 minutes on 2 cores, against 10 aimed for, and the bench is given 40. What the router has to do grows with the 16442 cells, and a quarter of them come with the 1018 flops. The kit's only flop with an asynchronous reset is a rising-edge flop with set, reset and an inverted output, so each of ours brings a clock inverter, a tie cell for the set pin and mostly an inverter on its output. In a pin access run on the placed design, a power grid with one M1 to M2 rail via every 1.08 um (add_pdn_connect -cut_pitch) instead of a via array along each rail had a tenth of the V1 shapes but took the same 94 s, so it was not kept.

## Planted fault

tests/faults/flow_period_in_ns.patch writes the fdiv period as 2, in ns, where the SDC counts in ps. fdiv and the Gray count crossing are then timed against 2 ps. In a copy of commit c8fb112 with the patch applied, `signoff sim signoff/anktune.toml flow` gave a worst slack of -0.723 ns (setup at slow, in the fdiv counter), so the row flow_slack failed, while flow_violations (0) and flow_derate (5%) held. That run took 27.3 minutes.

## Not checked here

- The flow's KLayout DRC (`make drc`) is not run, and `make lvs` fails as installed, so the routed logic has no LVS. The violations count is the detailed router's DRC, the antenna check and the final electrical rules.
- OpenSTA warns (STA-1111) that some arcs of the XOR, XNOR and half-adder cells in the fast library have no match in the slow library, which was read first. We have not checked how it times those arcs at the fast corner.
- The clock tree's latency and skew are not judged by any row.
