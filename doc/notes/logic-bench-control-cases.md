# Logic: reference loss, relock and sequencer slips in the logic bench

The logic bench gained seven cases for the repairs of the control logic that the review of the calibrated loop asks for (R4-8, R4-9, R4-11, R4-20, R4-21). They are written against the behaviour that the architecture note gives in its section Logic, so four of them fail on the control logic of this branch and count in the logic_bench row until the reworked logic joins it. None is listed as an expected miss, because each fails for a fault of the logic and not of the case.

All cases run at tt and M = 12 on the model with the tt test parameters. Each loop of a case is bounded by a count of reference cycles or, with the reference stopped, of dither edges.

## Model hooks

The model needed three hooks, which a bench sets by name and which are off by default, so every other run is unchanged.

| Hook | Effect |
|---|---|
| reference_stopped | rising reference edges are dropped on their grid, ref_clk stays low, the PFD and the BBPD see nothing |
| divider_stopped | no new divider threshold is reached, fdiv stays low after its present period while the ring runs |
| dither_edges | the model drives dither_clk at the ring over 4, stopped low while the dividers are held |

Before this the bench tied the dither clock low, so nothing in the dither domain ran. The three cases that need the watchdog turn the dither edges on; the others leave them off to keep the bench's CPU time.

## Cases

| Case | What it does | Passes when |
|---|---|---|
| reference_stop | stops ref_clk in lock for 200 dither edges, then lets it return | lock 0 and lol 1 at the ports within 24 dither edges of the last reference edge, held there and in the status read while stopped; lol still set after the return and after the relock |
| ratio_change_locked | ratio write in lock to M = 13, restarting through the start-up | lock again within 40 us, and lock 1, lol 0 at the ports and in the status 1000 cycles later |
| restart_locked | start write in lock at the same ratio | as above |
| carries_unequal | bands rebuilt so that the carries alternate 0.5 code above and below the mean step, then a ramp at 10 C/ms across a carry toward the nearer rail and back | each crossing moves that carry's register toward the model's step for it with the right sign, and no other carry register changes |
| start_from_manual | start write from manual mode | the state after the write is RESET or DIVIDER_START, never IDLE, and the loop locks within 40 us |
| stage_log_7 | TIMING with stage_log = 7 before a cold start | the loop locks and at least one 128-cycle gear stage loads its mean |
| fdiv_lost_after_search | the model's divider stops as PRESET starts, after the band search and the unit size | cal_fail with fail_cause 2 (no fdiv), the pump off and lol set |

The calibration measures the carry toward the nearer rail, which is the one a ramp meets first, so in carries_unequal that carry's stored step is already right. Each leg therefore first writes the carry's register one code off the model's step, on opposite sides for the two legs, so that the correction has a known distance and sign.

## Failures on this branch

At commit 93bca47, `signoff sim signoff/anktune.toml logic --corner tt` (model, test parameter files) gave failures = 6 and cal_fail_cases = 3, and the logic bench with the reset test took 0.81 CPU-minutes. The cases that were there before all still pass.

| Case | Result | Cause |
|---|---|---|
| reference_stop | fails (2 checks) | lock and lol are ref_clk flops and the running window never ends, so the ports keep lock 1 and lol 0 for all 200 edges |
| ratio_change_locked | passes | |
| restart_locked | passes | |
| carries_unequal | passes | carry 7 went from 23.894 to 23.283 codes cooling and from 21.894 to 22.346 heating, against a model step of 22.894 |
| start_from_manual | fails (2 checks) | the write clears the manual bit, and the branch to IDLE for leaving manual mode wins over the start write |
| stage_log_7 | fails | the stage's upper bound (5 << stage_log) wraps in 9 bits to 16 below the lower bound of 48, so no stage mean is ever loaded; the loop still locks |
| fdiv_lost_after_search | fails | only the band search's windows and the first unit count test for no edges, so the trim's averages pin and the run ends in cal_fail with fail_cause 3 (trim) |

The fixes are those of the architecture note's section Logic: a watchdog in the dither domain that clears lock and raises lol at the ports and in the status read, with the sticky lol set from its synchronized flag; a start write that takes precedence over leaving manual mode; a stage bound wide enough for stage_log = 7; and a no-edge test in every window that counts fdiv.

## What the cases do not show

The relock cases do not catch a watchdog whose count is not cleared while div_rst is high. We ran them on a copy whose watchdog followed the architecture note but without the clear, not kept. The model stops the dither clock within a picosecond of the falling edge that raises div_rst, so the count froze at 3 and peaked at 11 after the release to M = 13, below the threshold of 16, and both cases passed. A restart in the coarse search at slow, where the probe had reached coarse 6, passed too. The cases guard the relock without lol, and the clear itself rests on the review's worst case.

carries_unequal was checked with two edits on a copy of the control logic, not kept. With the sign of the upward correction reversed, the cooling leg moved carry 7 from 23.894 to 24.506 codes against a model step of 22.894 and failed. With the upward correction written to the carry above, carry 7 stayed at its preload, another register changed, and both checks of that leg failed.
