# VCO: the fine bank's carry from 7 to 8

The loop preloads the accumulator with a stored step whenever the fine code changes. A stored step that is a code off leaves about 4.6 MHz of frequency error, which the proportional path holds as phase error until the integral path has moved the code. The carries of one coarse code must therefore agree to a fraction of a code.

## Cause

The fine bank is binary (64, 128, 256 and 512 fins of var_unit on each node), and each bit line carried its varactors on all three ring nodes straight from the logic's output. In the benches that output is 2 kOhm to a rail. The ring's charge moves a line that is held so softly, and the movement grows with the bit's own load, so the most significant bit lost more of its capacitance than the other three together. The carry from fine 7 to 8, where all four bits switch, came out short:

| Run (scratch decks of the vco bench's ring, schematic) | Carries from fine 4 to 11 (integral codes) |
|---|---|
| tt, coarse 4, each bit line through 2 kOhm | 26.25, 26.38, 26.10, 22.95, 26.11, 26.28, 26.05 |
| fast, coarse 3, each bit line through 2 kOhm | 26.04, 25.54, 25.88, 19.16, 26.37, 23.99, 25.81 |
| tt, coarse 4, each bit line through 200 Ohm | 25.50, 25.37, 25.29, 26.59, 25.35, 25.30, 25.29 |
| tt, coarse 4, bank of 64-fin instances only, 2 kOhm | 26.29, 26.37, 26.11, 22.94, 26.11, 26.27, 26.05 |

The instance count makes no difference, and a stiffer line moves the error to the other side, so the drive of each line is the cause. The model bench put these carries into the ramps, and the first crossing of the 7 to 8 carry gave 129 ps at tt and 133 ps at slow against the ramp_step_error row's 25 ps.

## Fix

Each bit now has a local inverter pair in ring_vco. The logic drives a 2-fin input inverter, and the output stage has four fins for each unit of the bit's weight (4, 8, 16 and 32 fins), so every line is as stiff for its load as any other.

| Run | Carries from fine 4 to 11 (integral codes) |
|---|---|
| tt, coarse 4, scratch deck | 26.29, 26.24, 26.13, 26.38, 26.05, 26.04, 25.99 |
| fast, coarse 3, scratch deck | 26.46, 26.37, 26.31, 26.38, 26.19, 26.20, 26.15 |

The vco bench prints carry_spread_codes, the largest minus the smallest carry between neighbouring fine bands among those it measures in a coarse code in use (every chosen band with its neighbours, and fine 7 with fine 8). It reads 0.22 at slow and 0.30 at fast (`signoff sim signoff/anktune.toml vco --corner slow` and `--corner fast`, schematic), against the project's row fine_carry_spread of at most 0.5. The drivers hold no static current. The drift at fixed codes moved from 6.92 to 7.11% at slow and its margin from 16.7 to 16.3%.

A planted fault (tests/faults/ring_fine_driver.patch) gives the most significant bit's output stage the least bit's four fins. In a scratch deck at tt the carry from 7 to 8 then falls to 19.18 codes, and the model bench at slow with the fault gave 362 ps between steps and 448 ps at a step through the ramps, against 6.9 and 79 ps without it (before the logic change to the common step).
