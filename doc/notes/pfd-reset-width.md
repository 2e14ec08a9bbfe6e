# PFD: reset pulse too long at the slow corner

The reset path is the NAND of up and dn followed by inverters that drive the four reset gates. The reset pulse must lie between 25 and 60 ps at every corner and stay longer than the pump's switch turn-on.

## Cause

With three inverters in the reset path the pulse was 51.6 ps at tt, 77.0 ps at slow and 35.8 ps at fast (scratch runs with 1 fF loads, schematic). Gate delay changes by a factor of about 2.2 between the slow and fast corners, and the window 25 to 60 ps allows 2.4, so the pulse must be centred near 39 ps at tt.

## Fix

We removed two inverters, leaving the NAND and one two-fin inverter. The pulse became 39.3 ps at tt, 57.9 ps at slow and 27.8 ps at fast in the same scratch runs. The pump bench measures the pulse again with the real pump load on up and dn.

Later, with the pump's switches grown to 16 and 12 fins and the BBPD's balance point near zero, the pump bench gave 24.3 ps at the fast corner (schematic), just under the window. We made the reset inverter single-fin, which lengthens the pulse by a few picoseconds at every corner.

## Reset input

The PFD's reset input (clear) puts a two-fin pmos in series with the NAND's pull-up and a one-fin nmos across its pull-down. The series device slows the end of the pulse a little. With the reset input in place, the pump bench gave 55.6 ps at slow and 26.0 ps at fast with its earlier drive at code 7, against 55.1 and 25.7 ps before. With the drive of the top and at code 8 (pump bench at commit 8993854, schematic) the pulse is 37.1 ps at tt, 55.2 ps at slow and 26.0 ps at fast. The fast corner still clears 25 ps by about 1 ps only.

## Reset pulse over the mismatch seeds

The pump bench now keeps the pulse of each seed's lock run and prints the shortest and longest over the seeds. The project row pfd_reset_shortest holds the shortest within the same 25 to 60 ps at every corner. Before the change below the pulse sat 0.9 ps above 25 ps at fast, and the seeds spread it by about 0.8 ps a sigma there and 1.2 ps at slow, so a shortest seed under 25 ps was likely.

A scan of the pulse at fast with one device at a time shifted by its own sigma (scratch lock runs of the pump bench's lock deck at zero source delay, schematic, the bias cell of commit 3da9c39) found five devices of nearly equal weight, 0.3 to 0.46 ps each: the NAND's upper nmos (Nreset_na), the reset pull-up (Nrst_p), and the up side's reset pull-down, pull-up and output inverter. With a dozen devices of that weight a lower spread needs the whole reset path wider, so we centred the pulse instead.

The reset inverter's load on the NAND sets how much longer the pulse gets at fast than at slow. Scratch lock runs of the nominal devices gave:

| Reset inverter (Nrst_p, Nrst_n) | fast (ps) | slow (ps) | slow over fast |
|---|---|---|---|
| 1 fin at 20 nm, both (before) | 25.88 | 55.23 | 2.13 |
| 2 fins at 40 nm, both | 27.54 | 57.40 | 2.08 |
| 2 fins at 40 nm, 2 fins at 20 nm | 26.52 | 56.29 | 2.12 |
| 3 fins at 40 nm, 2 fins at 40 nm | 26.62 | 54.65 | 2.05 |
| 3 fins at 40 nm, both | 27.92 | 56.43 | 2.02 |

We kept three fins at 40 nm on both. Over CI's 8 seeds the same scratch runs gave 27.15 to 29.37 ps at fast (sigma 0.81) and 54.81 to 58.00 ps at slow (sigma 1.11), which leaves 2.2 ps at fast and 2.0 ps at slow between the worst seed and the window.

The pump bench at the commit that adds this section (`ANKTUNE_WORKERS=1 ANKTUNE_SEED_CURRENTS=1 signoff sim signoff/anktune.toml pump --corner CORNER -j 1`, 8 seeds, schematic) gave:

| Corner | Nominal (ps) | Shortest seed (ps) | Longest seed (ps) | Reference spur, worst seed (dBc) |
|---|---|---|---|---|
| tt | 38.77 | 37.68 | 40.06 | -52.5 |
| slow | 56.23 | 54.52 | 58.27 | -55.8 |
| fast | 27.89 | 27.15 | 29.02 | -49.1 |

The tt line is from the same bench under the mismatch configuration (`ANKTUNE_SEEDS=8 ANKTUNE_WORKERS=1 ANKTUNE_SEED_CURRENTS=1 signoff sim signoff/mismatch.toml pump_mismatch div_mismatch --corner tt -j 1`), also at commit 65685b6. Before the change the pulse at tt was 37.11 ps, with the seeds from 35.28 to 38.98 ps (commit 9f8f025).
