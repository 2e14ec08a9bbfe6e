# Logic: control top, start-up sequencer and integral path

anktune_ctrl (rtl/anktune_ctrl.sv) holds the registers, the start-up sequencer, one measurement window, the gain gears, the fdiv count and the integral path (rtl/integral_path.sv, with its dither in rtl/sigma_delta.sv). Everything except the fdiv counter and the dither runs on the falling edge of ref_clk, half a period away from the instant at which the PFD and the BBPD compare edges. bb_late has been valid for a nanosecond at that edge, and the coarse code changes on the same edge. The fine and integral banks follow two to three dither periods later (see below). The fields are listed in the note "anktune registers".

## Cold start

Software writes enable and start. The sequencer then runs the steps below and ends in tracking, where lock is flagged after four good count windows. Every wait is a count of reference cycles, and every step ends by count, so no path can hang.

1. Reset: dividers and PFD held and the pump off for 250 cycles while the bias settles. The ratio is applied here.
2. Divider start: the dividers are released and the first fdiv edge must arrive within 256 cycles.
3. Coarse search: a binary search over three counts of 256 cycles with fine 8, integral code 32 and the pump off (vprop at vcm). The last passing and the last failing test of a binary search are the codes on either side of the target, so the nearer of the two is kept without another count.
4. Fine search: the same over four counts.
5. Unit size: counts of 1024 cycles at integral codes 0 and 63. Their difference is unit_count.
6. Preset: the accumulator starts at 63 (count at 0 - 1024) / unit_count, by a 12-step restoring division.
7. Acquisition: pump on, the PFD released after pump_wait (32 ns, for the pump's restart at the slow corner), 128 cycles at the fast gain with band stepping free, then the gears down to the tracking gain.
8. Gain trim, in the band that the search centred: an average of the accumulator, then pump_cal on, the gears, and a second average. The difference is the shift.
9. Step measurement: the neighbour band that keeps the accumulator inside 0 to 63 is loaded with the trim's first average less (or plus) the stored step, and averaged after the gears. The trim code is applied after this second reading.
10. Tracking at the tracking gain, with lock detection.

The PFD is held (pfd_rst) from reset until the loop first closes, so it also covers the dividers' start. It is released on a falling edge once the dividers have given an edge and the pump has had pump_wait cycles.

### Budget

The times below are from the logic bench (model, the model's test parameter files for tt, slow and fast, all four ratios, noise off), counted from the start write.

| Step | Cycles | Measured (us) | Plan (us) |
|---|---|---|---|
| Bias and dividers | 250 + first edge | 1.02 | 1.0 |
| Coarse search | 3 x 260 | 3.17 | 3.4 |
| Fine search | 4 x 260 | 4.23 | 4.5 |
| Unit size | 2 x 1028 + 8 | 8.26 | 8.2 |
| Preset and acquisition | about 380 | 1.51 | 2.5 |
| Gain trim | 2 x 256 + gears | 3.17 | 2.2 |
| Step measurement | gears + 256 | 1.94 to 2.07 | 2.6 |
| Lock detection | 4 x 256 | 4.1 | 4.1 |
| Total | | 27.44 to 27.57 | 28.5 (limit 40) |

The trim averages can be set to 1024 or 4096 cycles, which adds 6.1 us (33.7 us in all, measured) or 30.7 us.

## Gears

The fast gain (2^-4 codes a decision) holds until the decisions of a 32-cycle window balance (8 to 24 late), at most 32 windows. The shift then rises by 3 every 64 cycles until it reaches the tracking shift. A window or stage whose decisions balanced ends by loading the accumulator with its own mean over it, which removes the phase of the bang-bang limit cycle that the higher gain leaves. One that was still slewing, or had a band step in it, ends without the load. The gears run after acquisition, after pump_cal is switched, and after every band change of the calibration.

## Gain trim and its resolution

The rule and the target register are in the note "anktune registers". pump_cal adds 0.63 uA, 21 mV on vprop and about 1.7 to 2.1 integral codes. A 17% trim step needs the shift read to about 0.14 code. The logic bench prints the shift that the logic read against the shift that the model's tuning curve gives for the same band. Over the twelve cold starts the worst difference is 0.036 code with averages of 256 cycles and 0.038 code with 1024, noise off. With the model's seeded noise on it is 0.020 code at 256 (0.017 with another seed) and 0.026 code at 1024. The residue comes from the noiseless limit cycle rather than from averaging, so the default stays at 256 cycles, which keeps the cold start inside its plan. Every trim lands within one code of the continuous code that meets the target (trim_error_pct = 3.84 worst, from the step's quantization and the unit count's resolution).

The trim is made in the band that the search centred, where the accumulator has room for the shift. An average that pinned, or whose decisions were nearly all of one sign (the accumulator still slewing), repeats the trim once in the neighbouring band toward which the accumulator moved, preloaded by the stored step. A second such average ends in cal_fail. The logic bench's trim_repeat case moves the ring by 21 codes as the trim starts and checks the repeat.

## Step measurement and per-carry steps

The stored step resets to 24.0 codes, the fine LSB of 48 fins against a 2-fin unit. Calibration writes the measured step both as the common step and as the own step of the carry that it measured. A pinned second reading voids the measurement and the loop returns to the first band, keeping the stored step as it was.

In tracking, every band step records its carry and the accumulator right after the preload. The first window that starts after the step and has balanced decisions (or the 16th window) gives the error of the preload as the window's mean less that value. Half of the error corrects the carry's own step, which is created from the common step the first time that carry is crossed. A count error abandons the correction. The table has 15 entries, one for each carry of the 4-bit fine code.

## Lock, loss of lock and frequency pull

Lock is set after four windows of 256 cycles whose fdiv counts are within one of 256, the last of them with balanced decisions (96 to 160 late). lol is set on a count error of two or more, or on a pinned accumulator with no band left. A run of equal decisions does not set it. Lock is cleared by the same events, and set again after four good windows. lol stays until software clears it.

A count error also starts a frequency pull. Once cycles slip, the BBPD samples a phase that walks through every value and its decisions average out, so the integral path would not move. While pulling, the accumulator moves at the fast gain in the direction given by the count, until a window counts within one, and then the gears take over.

## Calibration failures

| Cause | Detected by | Time |
|---|---|---|
| Target outside every band | unit size counts that do not bracket the target with no fine band left, or a pinned accumulator in the second half of acquisition | about 16.7 us |
| No fdiv edges | no edge within 256 cycles of the divider release, or a zero count in any search window | about 2 us |
| Trim out of range | nearest code 0 or 15 with the target beyond half a code, a shift that is not positive, or the trim pinned or slewing in two bands | about 21 us |

Each ends with the dividers and the PFD held, the pump and pump_cal off, cal_fail and lol set.

## Ratio changes

The ratio register reaches the dividers only while div_rst is 1. A ratio write while the loop runs holds the dividers at once. In automatic mode the cold start runs again, and in manual mode the loop closes again on its presets after a hold of four cycles.

## Settle switch of the starving bias

The ring's vstn filter (1 MOhm and 100 pF) takes about 100 us to settle, so a switch across its resistor (ring_vco port stn_settle, high to close) brings it back to the settling of the older 20 kOhm, 10 pF filter whenever codes move. The logic closes it from reset, in idle and cal_fail, and through every step of the cold start up to the end of the step measurement. It opens 1024 cycles after the sequencer enters tracking or manual mode. A coarse code that changes in any state closes it again and restarts the count, because the footer gates of a new leg take their charge from the filter capacitor.

The count comes from the closed filter's time constant in the note on the starving bias's noise, 0.25 us at slow. The 1024 cycles (4.1 us) are 16 of them, enough to settle from 0 V to within 10 uV.

The output is registered, so it follows a change of state one cycle later. The unit bench checks it under reset, in tracking, through every cold start, and the 1024 cycles after a manual start. The loop model takes vstn as settled. The switch is closed whenever the search moves codes, and once it opens only the leakage across the resistor is left to settle, below 0.3 mV (1.3 to 1.6 MHz at the three corners), which the loop tracks like a slow drift.

## Manual mode

Manual mode closes the loop on the band, trim, step and accumulator registers and runs no calibration. It tracks at the tracking shift in use, detects lock and sets lol, and neither corrects steps nor pulls. The transistor loop run uses it through the co-simulation harness (tb/cosim_harness.sv), which loads the preset by backdoor at time 0. The harness drives stn_settle as the most significant bit of its codes and pfd_rst as the least significant, and holds pfd_rst with the dividers until the first fdiv edge after +release:, then releases it on a falling reference edge. bench/cosim.py bridges pfd_rst and stn_settle to the analog top only with pfd_rst=True and stn_settle=True. Without them the bits stay on digital nets, so a deck whose top has neither port still runs. The harness starts from reset, so stn_settle stays high for the first 1024 cycles, longer than any transistor loop run.

## Integral path

The accumulator is unsigned 6.12 in integral codes. A late divided clock asks for a faster ring, and both the integral and the fine bank add capacitance, so every code moves down on bb_late. On overflow fine goes up by one and the step of that carry is taken off in the same cycle. On underflow fine goes down and the step of the carry below is added. With band stepping held (during the trim and step measurement) the accumulator pins at the rail instead.

The dither is a first-order sigma-delta on the 12 fractional bits, in its own module (sigma_delta) on the dither clock, the ring over 4 from a second TSPC /2 cell in the top. The reference domain decodes the integer part's thermometer code, and a flag that toggles with every falling edge of ref_clk crosses through two flops. The fine code, the code of n units and the fraction are taken together on the next dither edge, and the dither domain only adds the fraction to its residue in 2-bit segments and picks n or n + 1 units by the carry. The same edge sets the fine bank and the integral bank, so a band step meets its preload at once. A segment's carry can reach the unit up to five dither edges late, so a carry into the integer part may show the old fraction's unit for one dither period (a listed miss of the unit bench). While the dividers are held the dither clock stops and the banks keep their codes. The reasons and figures are in the note on the integral path's dither.

The tracking shift comes from the tracking register and the jitter rule (note "anktune registers"). With the test parameters and 2.0 ps of jitter the rule gives 11, as the plan does.

## Results

| Check | Run | Result |
|---|---|---|
| Verilator --lint-only -Wall, Yosys read_slang with check -assert | tb/build.sh lint | clean |
| integral_path unit bench (Icarus) | tb/build.sh unit | 35 passed, 0 failed |
| anktune_ctrl bench on a behavioural loop (Icarus) | tb/build.sh unit | 54 passed, 0 failed |
| Reset test | tb/build.sh reset | unknown_outputs = 0 |
| Logic bench around the loop model, 32 cases (three cold starts with the model's seeded noise, one with the calibration current at 2.39 uA) | tb/build.sh logic | failures = 0, cal_fail_cases = 3, trim_error_pct = 3.816 |
| The planted missing preload (tests/faults/logic_missing_preload.patch) on a copy | tb/build.sh logic on the patched copy | failures = 4, in the tt and slow ramps |
| Co-simulation in ngspice | tests/test_cosim.py | 13 passed |

The logic bench was run at commit c4cf16c, and the planted fault on a copy of it. The unit bench figures above are from the tree that joined the dither and the settle switch, where the logic bench again gave failures = 0 and cal_fail_cases = 3. All logic bench figures come from the model with the model's test parameter files (made from the landed bench figures), not from transistor runs, and the bench writes each file's trim target and jitter estimate before its case. Its stored steps agree with the model's within 0.02 code at every corner and ratio. The ramps at 10 C/ms cross a carry with a peak phase error of 1.3 to 1.8 ps after the step.

The flow's constraints must treat the Gray-coded fdiv count as an asynchronous crossing into ref_clk.

The bench has since grown to 39 cases with those of reference loss, the relocks, unequal carries and the sequencer's slips (note on the logic bench's control cases). At the merge of the leaner control netlist (`signoff sim signoff/anktune.toml logic --corner tt`, model) it gave failures = 0, cal_fail_cases = 4 and trim_error_pct = 6.373.
