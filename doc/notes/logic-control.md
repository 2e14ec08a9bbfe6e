# Logic: control top and integral path

anktune_ctrl (rtl/anktune_ctrl.sv) holds the register block, the fdiv count and the integral path (rtl/integral_path.sv). Everything except the fdiv counter runs on the falling edge of ref_clk, half a period away from the instant at which the PFD and the BBPD compare edges. bb_late has been valid for a nanosecond at that edge, so it is sampled there without a separate rising-edge stage, and the bank codes change on the same edge.

In this first cut only manual mode runs. Software (or the co-simulation harness) presets band, trim, step and accumulator, then sets enable and manual, and the integral path tracks from there.

## Integral path

The accumulator is unsigned 6.12 in integral codes. Each cycle in closed loop it moves by KI = 2^-ki_shift codes, down when bb_late is 1 and up when it is 0. A late divided clock asks for a faster ring, and both the integral and the fine bank add capacitance with every unit on, so every code moves down. This sign is set once, by the `raise` signal in integral_path.

- A first-order sigma-delta adds the fraction to a 12-bit residue every cycle. Its carry turns on one unit above the integer part k, so units 0 to k+d-1 are on (at most 64).
- integ[63:0] is registered, so all 64 lines switch on the clock edge together.
- When a decision would take the accumulator above 64 - 2^-12, fine goes up by one and the stored step is taken off in the same cycle. Below 0, fine goes down by one and the step is added. The ring frequency therefore moves by at most the step error plus one KI.
- With fine at 15 (or 0) and no band left, the accumulator is held at its rail and `pinned` is asserted. In closed loop this sets the sticky lol.
- ki_shift values above 12 act as 12 (one LSB a decision).

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| ref_clk | in | 1 | buffered reference, logic clock |
| fdiv | in | 1 | divided clock, counted in its own domain |
| bb_late | in | 1 | BBPD decision, 1 when fdiv lags |
| rst_n | in | 1 | asynchronous reset, active low |
| coarse | out | 3 | coarse legs |
| fine | out | 4 | fine bank |
| integ | out | 64 | integral bank, thermometer |
| icp | out | 4 | pump trim |
| pump_en | out | 1 | pump on in closed loop |
| pump_cal | out | 1 | calibration current, held at 0 |
| ratio | out | 2 | M - 10 |
| div_rst | out | 1 | divider held in reset while the loop is open |
| reg_addr, reg_wdata, reg_we | in | 3, 16, 1 | register write on the falling edge of ref_clk |
| reg_rdata | out | 16 | register read, combinational |
| lock | out | 1 | held at 0 |
| lol | out | 1 | sticky loss of lock |

## Registers

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | control | [0] enable, [1] start, [2] manual, [4:3] M - 10, [8:5] ki_shift | M = 12, ki_shift 10 | read, write |
| 1 | status | [2:0] state (0 idle, 1 manual closed loop), [3] lock, [4] lol, [5] cal_fail, [6] pinned | 0 | read; writing 1 to bit 4 clears lol |
| 2 | band | [2:0] coarse, [6:3] fine | coarse 4, fine 8 | read; write only while the loop is open |
| 3 | trim | [3:0] icp | 8 | read, write |
| 4 | step | [15:0] band step in integral codes, 6.10 | 32.0 codes (design value) | read, write |
| 5 | accumulator | [15:0] accumulator, 6.10 (the two lowest bits of 6.12 are not shown) | 32.0 codes | read; write only while the loop is open |
| 6 | last count | [11:0] fdiv edges over the last 256 reference cycles | 0 | read |

Band and accumulator writes are presets. They are ignored while the loop runs, so a fine change in closed loop always comes with its preload. The fdiv count crosses into the reference domain as a Gray code through two flops. The flow's constraints must treat that crossing as asynchronous.

## Not built in this cut

The following are left out. Their register fields are kept and read back as stated.

- Start-up sequencer. start is stored and has no effect, and enable without manual leaves the loop open.
- Band search and the unit-size count (last count is measured, nothing uses it yet).
- Step measurement and the correction of the stored step after a band step.
- Gain trim. pump_cal stays 0 and cal_fail stays 0.
- Lock detection. lock stays 0, and lol is set only by a pinned accumulator.
- The fast and tracking gears. ki_shift is a single field that software sets.

## Co-simulation in ngspice

bench/cosim.py compiles tb/cosim_harness.sv with the RTL in Icarus and returns the deck lines for one d_cosim instance (simulation "ivlng"), an adc_bridge on ref_clk, bb_late and fdiv, and a dac_bridge with 20 ps edges and a 2 kOhm resistor into every analog code net (coarse0..2, fine0..3, integ0..63, icp0..3, pump_en, pump_cal, ratio0..1, div_rst).

```python
from bench import cosim
preset = cosim.Preset(coarse=3, fine=7, accumulator=40.0, icp=9, ki_shift=10, ratio=2, step=32.0)
body += cosim.netlist(corner.folder, preset, corner.vdd)
log = ngspice.run(corner, "loop", body)
trace = cosim.read_run(corner.folder, log)   # time, accumulator, fine, units, coarse at every falling edge
```

- The harness resets the logic and loads the preset by backdoor at time 0 with enable and manual set, so the loop is closed from the start.
- Analog code nets hold the preset levels from the operating point onwards (see the time-zero note).
- The program and the trace are named relative to the run folder, and the deck must run there.
- read_run fails on any d_cosim warning, on a harness error and on a missing or garbled trace.
- The accumulator is also on 18 digital nets (logic_accumulator17..0) that are not bridged.

## Results

All figures below are from the RTL (Icarus 13.0, Verilator 5.046, ngspice 45), from `tb/build.sh all` and `python3 -m pytest tests/test_cosim.py tests/test_cosim_rtl.py`.

| Check | Run | Result |
|---|---|---|
| Verilator --lint-only -Wall, Yosys read_slang with check -assert | tb/build.sh lint | clean |
| integral_path unit bench | tb/build.sh unit | 27 passed, 0 failed |
| anktune_ctrl register and manual-mode bench | tb/build.sh unit | 20 passed, 0 failed |
| Reset test | tb/build.sh reset | unknown_outputs = 0 |
| 40 late decisions at KI = 2^-4 in ngspice | tests/test_cosim.py | accumulator 40.0 to 37.5 codes, each step -1/16 |
| Underflow at step 20.5 codes | tests/test_cosim.py | fine 5 to 4, accumulator -1/16 + 20.5 in the same cycle |
| Overflow at step 20.5 codes | tests/test_cosim.py | fine 5 to 6, accumulator 64 - 20.5 in the same cycle |

The co-simulation decks contain no transistors and each runs in about a second.

## Rules for the parts still to be built

These come from a second reading of the plan and bind the calibration logic when it is written.

- Gain trim measures the accumulator's shift for a known proportional-node step. Before it, the logic chooses whichever of the two fine bands measured during step measurement leaves room for the shift in its direction, and it disables band stepping while it measures. If the accumulator pins, the measurement is repeated in the other band rather than voided, since a voided measurement would end a working chip in cal_fail.
- The fine bank is binary weighted, so the step between fine codes 7 and 8 switches eight units against seven, and a 1% error in the eight-unit element moves that step by about 2.5 integral codes. Every fine step that a ramp can cross is measured in integral codes, and a carry whose step differs from the stored step by more than the ramp's phase-error budget allows gets a stored step of its own.
