# anktune registers

The register port of anktune_ctrl has a 5-bit address and 16-bit data. A write is taken on the falling edge of ref_clk while reg_we is 1, and reads are combinational. The host must drive reg_addr, reg_wdata, reg_we and rst_n from the rising edge of ref_clk and have them valid within 500 ps of it, which is what the flow's timing assumes. Fixed-point fields give integral codes: 6.10 has ten fractional bits (0x6000 is 24.0 codes).

Band, trim, step and accumulator writes are presets. While calibration runs they are ignored, so that software cannot disturb a measurement. Band and accumulator writes are also ignored while the loop runs (manual mode or tracking), because every fine-code change in closed loop must come with its preload.

The fine and integral bank outputs follow the fine code and the accumulator on the sigma-delta's clock, the ring over 4, two to three of its periods after each falling edge of ref_clk. That clock stops while the dividers are held, and the banks keep their codes, so a band or accumulator written while idle reaches them once the dividers run. The band and accumulator registers read the codes themselves.

## Register map

| Address | Field | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0 | enable | 0 | 0 | read, write | 0 holds the dividers and the PFD and turns the pump off |
| 0 | start | 1 | 0 | write, reads 0 | 1 starts the cold start (with manual = 0), from any state, manual mode included |
| 0 | manual | 2 | 0 | read, write | closed loop on the preset band, trim and accumulator, with no calibration |
| 0 | ratio | 4:3 | 2 | read, write | M - 10; a change while the loop runs holds the dividers and restarts (see below) |
| 0 | fast_shift | 8:5 | 4 | read, write | fast gain KI = 2^-fast_shift codes a decision, for acquisition and the start of every gear |
| 1 | state | 3:0 | 0 | read | sequencer state, see the table below |
| 1 | lock | 4 | 0 | read | lock flag, as on the lock output (0 while the reference is flagged lost) |
| 1 | lol | 5 | 0 | read, write 1 to clear | sticky loss of lock, as on the lol output (1 while the reference is flagged lost) |
| 1 | cal_fail | 6 | 0 | read | calibration failed; cleared by the next start |
| 1 | pinned | 7 | 0 | read | accumulator at a rail with no fine band left in that direction (or band stepping held) |
| 1 | fail_cause | 9:8 | 0 | read | 1 target outside every band, 2 fdiv lost, 3 trim out of range |
| 1 | stn_settle | 10 | 1 | read | the settle switch of the ring's vstn filter is closed, as on the stn_settle output |
| 2 | coarse | 2:0 | 4 | read, write with the loop open | coarse legs |
| 2 | fine | 6:3 | 8 | read, write with the loop open | fine bank |
| 3 | icp | 3:0 | 8 | read, write outside calibration | pump trim, Icp = (6 + icp) trim steps |
| 4 | step | 15:0 | 24.0 | read, write outside calibration | common stored band step, 6.10 codes |
| 5 | accumulator | 15:0 | 32.0 | read, write with the loop open | integral accumulator, 6.10 (its two lowest bits are not shown) |
| 6 | last_count | 11:0 | 0 | read | fdiv edges in the last completed window |
| 7 | tracking_shift | 3:0 | 11 | read, write | least tracking gain shift that software allows |
| 7 | shift_in_use | 11:8 | 11 | read | tracking shift in use, the larger of tracking_shift and the jitter rule's |
| 8 | jitter | 7:0 | 29 | read, write | estimated BBPD jitter in 1/16 ps (1.81 ps, see Reset values); 0 turns the jitter rule off |
| 9 | pump_wait | 7:0 | 8 | read, write | reference cycles between pump_en and the PFD's release (32 ns) |
| 9 | average | 9:8 | 0 | read, write | trim averages over 256, 1024 or 4096 cycles (0, 1, 2 or 3) |
| 9 | stage | 12:10 | 6 | read, write | gear stage of 2^stage cycles (1 to 128) |
| 9 | gear_step | 15:13 | 3 | read, write | shift added each gear stage (0 acts as 1) |
| 10 | unit_count | 11:0 | 0 | read | fdiv edges over 1024 cycles at integral code 0 less those at code 63 |
| 11 | shift | 15:0 | 0 | read | accumulator shift that pump_cal gave, signed 6.10 |
| 12 | target | 15:0 | 4335.75 | read, write | trim target, 14.2 (0 to 16383.75 in steps of 0.25), see the trim rule and Reset values below |
| 16 + k | carry_step[k] | 15:0 | 0 | read, write outside calibration | own stored step of the carry from fine k to k + 1 (k = 0 to 14), 6.10; 0 means none, and the common step is used |

Addresses 13 to 15 and 31 read 0 and ignore writes.

## States

| Value | State | Outputs |
|---|---|---|
| 0 | idle | dividers and PFD held, pump off |
| 1 | manual | closed loop on the presets |
| 2 | reset | dividers and PFD held for 1 us while bias settles; the ratio is applied |
| 3 | divider start | dividers released, waiting at most 256 cycles for the first fdiv edge |
| 4 | coarse search | pump off, fine 8, integral code 32 |
| 5 | fine search | pump off, integral code 32 |
| 6 | unit size | pump off, integral codes 0 and 63 |
| 7 | preset | accumulator preset by division |
| 8 | acquisition | pump on, PFD released after pump_wait, fast gain |
| 9 | step measurement | band stepping held |
| 10 | gain trim | band stepping held, pump_cal during the second average |
| 11 | tracking | lock detection, step correction, frequency pull |
| 12 | cal_fail | dividers and PFD held, pump off, lol set |

cal_fail, lol and the pump follow one cycle after the state field changes to 12.

Calibration ends with fail_cause 2 when fdiv gives no edge within 256 cycles of the dividers' release, in a whole search, unit-size, trim or step-measurement window, or in the 128 cycles of acquisition at the fast gain. A count that stops part-way through a unit-size window is caught in acquisition.

The settle switch (stn_settle) is closed in every state but manual and tracking. It opens 1024 cycles (4.1 us) after the sequencer enters either of them, and a coarse change closes it again for as long.

## Trim rule

The gain trim picks the code c that brings (6 + c) x shift x unit_count nearest the target, with the shift in codes. The shift is Kvco_p x Ical x R over the integral unit, and unit_count is 63 units x 1024 / (N fref), so the loop's crossover is

fc = Icp(c) x R x Kvco_p / (2 pi N) = Icp(c) / ((6 + c) x Ical) x (6 + c) x shift x unit_count x fref / (2 pi x 64512)

and N cancels. With the pump's first design ratio Icp / Ical = (6 + c) x 64 / 7, a target T gives fc = 5639 Hz x T, so 1152 aims at 6.5 MHz. The pump's calibration current is one DAC fin, about 0.44 of a trim step, which needs a target about four times larger for the same crossover. The budget sets the target from the measured Icp table and calibration current as

T = 2 pi x 64512 x fc x Ical x (6 + c) / (fref x Icp(c))

at the code it expects, and from the crossover that puts the closed-loop -3 dB bandwidth at 9.2 MHz. If the nearest code is 0 or 15 and the target lies more than half a code beyond it, or the shift is not positive, or the trim pinned or kept slewing in two bands, calibration ends in cal_fail with cause 3.

## Reset values

The target and jitter registers reset to the budget's figures at slow, the corner at which the jitter row is judged, so that software need not write them. They are the codes that the model bench writes into its parameter file for the loop model's cold starts, in its run at slow (`signoff sim signoff/anktune.toml model --corner slow --out build/dither_model_slow` at commit 32df4a0, from the schematic's block figures). They come from the budget's pass at its own trim codes; its pass at the codes that the logic then chose prints a target of 4332.07 and a sigma of 1.72 ps. The logic of that commit still reset to 1152.0 and 2.0 ps, which the bench overwrites, so its figures hold for the reset values below.

| Register | Budget figure | Reset |
|---|---|---|
| target | the trim rule's T for the crossover that puts the closed-loop bandwidth at 9.2 MHz at N = 24, from the measured Icp table and calibration current | 4335.75 (17343) |
| jitter | the BBPD's linearising sigma, the rms error that the detectors see, 1.81 ps | 29 |

In the sign-off run of commit f3668b2 the model bench gives targets of 4468.42 at tt, 4343.56 at slow and 4751.97 at fast, 3%, 0.2% and 10% above the reset value, and jitter codes of 27, 23 and 26 (1.69, 1.44 and 1.63 ps), each below the reset value. A target below the corner's own puts the crossover lower by the same share. Software that knows its corner, or has measured the jitter, may write its own.

## Jitter rule

The tracking shift in use is the smallest shift s at or above tracking_shift with 2^-s x unit_count at most 0.0012 x jitter (jitter in 1/16 ps). This keeps the integral zero at or below fc/12 at half the estimated jitter and a crossover of 6.0 MHz. The rule is found again when a unit is measured and when jitter is written.

## Reference loss

The lock and lol flags are flops on ref_clk, so they cannot change while the reference is stopped. A watchdog on the dither clock, which runs whenever the dividers do, therefore checks the reference. A flop that toggles on every falling ref_clk edge reaches the dither domain through two flops, and a flop of its own marks each toggle seen one dither edge later (toggle_new). A 9-bit Johnson counter counts dither edges since the last toggle marked. The ring runs at 2.5 to 11 GHz, which gives N = 2.5 to 11 dither edges a reference period. The count restarts at every toggle taken and peaks at N - 1, or N where the synchronizer takes a toggle an edge late, so at most 11 with the reference running.

| Figure | Value |
|---|---|
| Flag set | 17 dither edges after the last toggle marked (count past 16), 21 after the last falling ref_clk edge: 7.6 ns at 11 GHz, 34 ns at 2.5 GHz |
| Flag cleared | at the fourth toggle seen after the reference returns |
| Forced clear | count and flag, asynchronously, while div_rst is 1 and while rst_n is 0 |

While the flag is set, the lock output and status bit 4 read 0, and the lol output and status bit 5 read 1. The flag also passes two ref_clk flops, so at the third falling reference edge after the reference returns it clears the reference-domain lock and sets the sticky lol, about a reference period before the flag itself clears. Lock can then be regained by the usual windows, and lol stays set until 1 is written to it. A write of 1 to lol while the flag is still set in the ref_clk domain does not clear it.

The dither clock stops while the dividers are held, so a count frozen at a restart or a ratio change would run on after the release. The clear on div_rst prevents a false lol there, and in idle, cal_fail and the dividers' hold the watchdog does not run.

## Ratio change

A write that changes the ratio while the sequencer runs (any state but idle and cal_fail) holds the dividers and the PFD at once and turns the pump off. In automatic mode the whole cold start follows at the new ratio. In manual mode the dividers are held for four cycles and the loop closes again on the same presets. The ratio output changes only while div_rst is 1.
