# Model bench: block tables where the model reads them

The model bench runs no deck whose result another deck of the bench already gives, and it measures the ring only where the loop model and the noise budget read it. The pump, the BBPD and the dividers need nothing from the ring, so they run in a side thread beside the ring runs. The noise bench's decks run in a second side thread once the band search has given the codes for 6.0 GHz. At most three ngspice runs are under way at once.

## What the model reads

The loop model reads the ring's table through update_base, which takes the band that the logic has on its codes at that moment, and it reads the drift ratios only away from the corner temperature. The budget copies every entry into the parameter file and reads the Kvco and the unit for the linear loop.

| Entry of blocks.json | Read by | Where it is read |
|---|---|---|
| ring.bands (f at integral 0 and 63) | model | every band that the logic's search tests (at integral 32), the band of its unit count (0 and 63), and every band that the loop holds in lock and through the ramps |
| ring.fine_step_hz | model | only to carry a band next to one that was not measured, which the bench never gives (the budget needs one row) |
| ring.drift | model | in the ramps at N = 20, 24 and 26, the only runs that leave the corner temperature |
| ring.kvco_points, kvco_static, kvco_loop | model, budget | the tuning shape about vcm, scaled by loop over static, and the loop's Kvco |
| ring.unit_hz | budget | the integral path's unit |
| ring.power_w | budget | its check only (a positive number) |

The cold starts hold the corner temperature, where every drift ratio is one, and N = 22 has no ramp. A band that was not measured is drawn by the model from measured bands of its coarse code, or from its coarse neighbours, and it matters only where the logic takes the ring to it.

## Measurements

- Band search. The logic searches coarse at fine 8 and then fine, from the top bit down (coarse 4, then 2 or 6; fine 8, then 4 or 12), and keeps the nearer of the last passing and the last failing test. Each test counts fdiv edges over 256 reference cycles at integral 32. search_bands now follows this search at all four ratios, on each band drawn straight in period between its ends as the model draws it. A count can land one away from the exact frequency, so a test within 1.5 counts of the target is followed both ways, and a final choice within 2.5 counts can end on either code. Where the coarse search can end on two codes, both get their fine search. The former search tested the end codes first. At tt it measured 14 bands that the logic never visits and missed 5 that it tests, which the model then drew from their neighbours.
- Ramps. The drift table is measured for the targets of N = 20, 24 and 26 alone. As before, it holds each target's codes at -40 C, the corner temperature and 125 C, adds the end bands that the ramps can reach, and adds rows at integral 0 and 63 of every band with rows.
- Kvco. The static Kvco comes from the noise bench's gains deck at the same codes (vcm plus and minus 20 mV), in place of two ring runs at plus and minus 50 mV. The nine-point curve and the step read 20 ns later are unchanged.
- Power. The ring's power comes from the drift table's run at the 6.0 GHz codes and the corner temperature. The former power run was the same deck at the same codes.
- ISF. The model reads the ISF of the smaller kick alone, so the model bench leaves the larger kick, whose only use is the noise bench's linearity figure, out of the ISF deck. The noise bench keeps both.
- Divider. fdiv's duty and delay at tt repeat from one period to the next within 1e-7 of a period and 1e-4 ps, so the model's divider entries are taken over two periods of fdiv. The divider bench still counts eight.
- Start of the ring runs. A ring run is repeated while vprop or the divider node starts more than 0.5 mV from its DC level. The model's runs start a new vprop level or temperature on the line through the offsets learnt at its neighbours (ring.fitted_offsets). At tt the nine Kvco points took 11 runs, against 15 before, and the 27 drift points 28 runs, against 42 for 36 points. The vco bench's own runs still copy the nearest level, and `signoff sim signoff/anktune.toml vco --corner tt --out build/tables_vco` at commit fa36b86 gives every figure, tuning.csv and varactor.csv of the reference run at commit 1fdb1bc, CPU aside.

## Threads

- The side thread runs pump.block_figures and then div.block_figures. Inside ring_entries, a second side thread runs noise.measured at the 6.0 GHz codes, whose result is kept for the noise entries.
- ring.bias_point runs its deck under a lock. The pump's decks, the noise decks and the ring runs ask for the corner's bias levels at once and would otherwise write the same bias_op deck.
- Every ring run stays in the main thread in a fixed order, so the learnt start offsets, and with them the tables, do not depend on the threads' timing. Two runs of the same commit give identical blocks.json files.

## Results

CPU seconds of one deck moved by up to 30% between runs made at different times on this shared machine (the step response took 47.6 s in one run and 33.3 s in another of the same commit). The before and after runs below were therefore made side by side, before on one core and after on two, and the decks common to both agree within 3% (pump 108.2 against 107.8 s at tt). The runs are `taskset -c 5 signoff sim signoff/anktune.toml model --corner tt --out build/tables_before2` in an export of commit e0c26f4 and `taskset -c 6,7 signoff sim signoff/anktune.toml model --corner tt --out build/tables_after2` at commit c73d36e, and the same with `--corner slow` (tables_before_slow, tables_after_slow2). Seconds are from each run's spec/model/CORNER/cpu.csv.

| Decks | tt before (runs, s) | tt after (runs, s) | slow before (runs, s) | slow after (runs, s) |
|---|---|---|---|---|
| ring: band spans | 65, 128.5 | 40, 75.9 | 80, 153.2 | 50, 92.0 |
| ring: drift rows | 42, 101.3 | 28, 66.8 | 18, 42.2 | 13, 30.4 |
| ring: rows at integral 0 and 63 | 48, 95.6 | 36, 69.6 | 16, 32.6 | 12, 24.1 |
| ring: Kvco curve | 15, 36.0 | 11, 28.7 | 15, 31.4 | 10, 21.0 |
| ring: step response | 1, 33.3 | 1, 34.2 | 1, 29.1 | 1, 29.1 |
| ring: static Kvco and power | 5, 11.4 | 0, 0 | 5, 10.6 | 0, 0 |
| noise: ISF | 1, 70.0 | 1, 45.2 | 1, 65.1 | 1, 41.3 |
| noise: gains, frozen and tuning points, chains | 41, 106.2 | 41, 103.5 | 41, 116.8 | 41, 116.7 |
| pump and BBPD | 19, 108.2 | 19, 107.8 | 19, 107.2 | 19, 106.8 |
| divider at the loop ratio | 1, 44.4 | 1, 17.8 | 1, 44.4 | 1, 18.0 |
| all ngspice | 241, 735.0 | 181, 549.7 | 199, 632.6 | 150, 479.4 |
| model bench, cpu_min | 24.69 | 20.86 | 21.88 | 18.91 |

The bias levels (three runs at tt, two at slow, 0.1 s) are left out of the rows. The ngspice CPU falls by 25% at tt and 24% at slow, short of half. What is left is read by the model or the budget: the pump's lock runs, the noise decks other than the ISF, and the ring's rows where the search and the ramps need them. At slow on two cores the block figures were ready 261 s into the after run. The before run took 638 s for them, one deck at a time, so a second core would not have shortened it. The whole after run at slow took 10 min 25 s on two cores (11 min 18 s in an earlier run of the same commit, build/tables_after_slow).

The figures below come from the same four runs, from the loop model and the noise budget with block parameters from the schematic. Second runs gave the same figures and blocks.json: at tt build/tables_before (commit e0c26f4) and build/tables_after1 (the working tree that became commit c73d36e, whose later edits change no behaviour), and at slow build/tables_after_slow and, for before, the reference run at commit 1fdb1bc, which lacks only the CPU ledger.

| Figure | tt before | tt after | slow before | slow after |
|---|---|---|---|---|
| jitter_ps | 1.53209 | 1.53025 | 1.29267 | 1.29264 |
| jitter_ring_ps | 1.34361 | 1.34154 | 1.02424 | 1.02401 |
| bw_min_mhz | 9.75663 | 9.75613 | 9.09395 | 9.10085 |
| bw_max_mhz | 10.1045 | 10.1044 | 10.2795 | 9.51675 |
| peaking_db | 0.415208 | 0.415701 | 0.572657 | 0.572094 |
| trim at N = 20, 22, 24, 26 | 5, 5, 5, 5 | 5, 5, 5, 5 | 6, 6, 6, 7 | 6, 6, 6, 6 |
| lock_time_us | 27.987 | 27.987 | 27.731 | 27.731 |
| ramp_error_ps | 3.433 | 3.431 | 4.032 | 4.040 |
| ramp_step_error_ps | 9.489 | 9.703 | 13.154 | 13.966 |
| ramp_lol | 0 | 0 | 0 | 0 |
| ramp_noise_peak_ps | 11.859 | 12.082 | 16.887 | 18.788 |
| target_code, jitter_code | 17887, 26 | 17887, 26 | 17289, 23 | 17289, 23 |

The other per-ratio lines at tt move by at most 0.13% (zero_rule_n*), and the jitter sources by at most 0.15% (the ring's). The lock times are equal at every ratio. The quiet ramps' errors move by at most 0.012 ps between steps and 0.214 ps at a step, and the noisy ramps by at most 0.275 and 0.993 ps.

- The ring's jitter falls by 0.15% at tt and 0.02% at slow. With one kicked ring fewer on the ISF deck's shared time axis, the smaller kick's ISF moves by at most 0.30% of its peak at tt, against 1.35% between the two kick sizes in the run before.
- Bands common to both runs differ by at most 110 ppm at tt and 68 ppm at slow, and drift rows by at most 110 ppm. A run may start up to 0.5 mV from DC on the divider node, which moves the ring by about 80 ppm, and the runs now start from offsets learnt in another order. The static Kvco moves by -0.07% at tt and 0.22% at slow, and the loop Kvco by less than 0.07%. The pump, BBPD and noise source entries are equal, and the divider's within 3e-7.
- The ramp figures move within what the tables' own scatter gives. A development script, not in the repository, moved every band end and drift row of the before run's blocks.json at random within 80 ppm, wrote the parameter file with model/budget.py and ran the model's sixteen runs on it. In two draws at tt ramp_step_error_ps came out at 10.47 and 13.45 ps, against 9.49, and in one draw at slow at 10.05 ps, against 13.15.
- At slow the logic chose trim 6 at N = 26 where it chose 7 before, which brings bw_max_mhz from 10.28 to 9.52 MHz and changes that ratio's ramps. Its unit count, the count difference at integral 0 and 63 over 1024 cycles, came out 54 instead of 53, while the band gives 53.56 counts in both runs. With 53 counts the products for codes 7 and 6 miss the trim target by +116 and -225, and with 54 by +206 and -142, so the trim sits on its rounding border at this ratio. The search at N = 26 tests fine 4 of coarse 7, which the before run had not measured and the model drew from fine 3 and 5. A cold start at N = 26 on the after run's table, with fine 4 drawn from the before run's fine 3 in the same way, gives 53 counts and trim 7 again, so the measured band moves the count windows in the ring's phase. Without fine 3 or fine 4 in the table the model stops at that test.

Entries that are no longer measured, and why nothing reads them:

- At tt, bands (0,8), (1,8), (3,0), (3,3), (3,7), (3,15), (4,0), (4,9), (4,11), (4,15), (5,0), (5,11), (5,15) and (7,8). At slow, (0,8), (3,8), (5,0), (5,7), (5,15), (6,0), (6,7), (6,13), (6,14), (6,15), (7,0), (7,3) and (7,15). The logic visits none of them in any of the model's runs (below).
- The drift rows of the 5.5 GHz band and its ramp ends, (3,4), (3,5) and (3,6) at tt and (6,10) and (6,14) at slow. N = 22 has only its cold start, at the corner temperature. At tt the ramps at N = 20 hold fine 9 and 10 of coarse 3, whose drift the model takes from the rows at fine 8 and 10, and at slow no ramp enters coarse 6.
- The ring runs at vcm plus and minus 50 mV and the power run, which the gains deck and the drift table's run replace.

## Bands the logic visits

A development script, which is not in the repository, ran the model's four cold starts and twelve ramps on each run's parameter file and listed the bands in their traces while the dividers ran. At tt the logic visits the same bands before and after, and ends in the same ones. Before, it tested (3,12), (4,4), (5,10), (5,12) and (6,8), which had not been measured. After the change every band that it visits was measured, at tt and at slow, and only the ramps use bands without drift rows of their own, between or beside bands that have them.

## Noticed and left

- The loop does not always lock in the band that the search chose. Between the unit count and lock the logic steps to the faster neighbour, at N = 20, 22 and 26 at tt (fine 11 to 10, 6 to 5, 9 to 8) and at every ratio at slow. The drift table still plans each ramp from the chosen band. At slow the ramp from 125 C at N = 26 starts in fine 5 of coarse 7, one band beyond that plan, and the model draws its drift on the line through the rows at fine 6 and 9, as it did before this change. Planning from the faster neighbour as well would add runs and change the ramp figures.
- The fine carries go into the parameter file, but the model reads them only next to a band that was not measured, which the bench never gives.
- The reset pulse is read twice, in the pump's lock run for the model and in the noise bench's input deck for the pump noise's duty. Both decks are needed for other entries, so no run is saved.
- The mid-band drift rows at the corner temperature could be drawn from the band's span straight in period, which would save one run for each band with rows. The rows would then move by up to the 0.07 code that the band shape leaves.
- The first ring run of the bench starts without learnt offsets and at a guess of 5.0 GHz, and runs three times.
- The README still gives about 21 CPU minutes for a model job.
