# Bias: the drift rule at the passives crossings

The ring's footers mirror the starving diode, which the bias cell's PTAT core feeds. Two nmos_rvt devices at 8:1 current density in weak inversion put n kT/q ln 8 across the core's degeneration, so the current rises about 1.7 times from -40 to 125 C and offsets the weaker ring devices when hot. The drift rule asks that the fine range hold the coarse step plus twice the drift at fixed codes over -40 to 125 C.

## Cause

The degeneration was a 14 kOhm resistor alone, so the starving current followed the resistor spread. The ring needs the opposite. Its balance is set by how hard the footers starve the pull-down against the unstarved pull-up, and slow devices need less starving current than fast ones. In scratch ring runs (schematic, commit 9d81fde, coarse 3 and 5 at fine 8 and integral 32, Rptat scaled alone) the least drift came with 108 to 118 uA at tt, 74 to 79 uA at slow and 141 to 146 uA at fast (starving current at 25 C). The corners put the resistor where it helped, high at slow and low at fast. The passives crossings put it where it hurt, and the drift reached 17 to 27%.

## Fix

- The degeneration is a 7 kOhm resistor in series with an nmos_lvt device in triode (2 fins, l=40n) whose gate sits at vref. Near its threshold the device conducts more with fast devices and less with slow ones, which is what the ring needs, and its own temperature slope is close to flat, so the current stays near PTAT.
- vref falls where the resistors are low (vcm, which follows it, is 0.339 V with slow devices and fast passives at 25 C, against 0.351 V at slow), which lowers the device's current where the resistor raises it. The two halves cancel most of each other's spread.
- The starving mirror has 96 fins in place of 68, which keeps the current at tt and 25 C at 118 uA.
- The start-up pull-down (Nstart_n) has 8 fins in place of 4. With fast devices and slow passives at 125 C, kick stayed at 0.36 V, and the start-up device held vcm at 0.427 V (pump DC deck below).

Starving current into the diode, operating point of the bias cell alone with the pump's reference diode on ibias (scratch runs, schematic):

| Condition | Before, -40 / 25 / 125 C (uA) | After, -40 / 25 / 125 C (uA) |
|---|---|---|
| tt, 0.70 V | 94 / 119 / 158 | 94 / 118 / 162 |
| slow devices, slow passives, 0.665 V | 77 / 96 / 124 | 63 / 80 / 112 |
| fast devices, fast passives, 0.735 V | 120 / 153 / 207 | 134 / 166 / 225 |
| slow devices, fast passives, 0.665 V | 134 / 156 / 179 | 59 / 73 / 102 |
| fast devices, slow passives, 0.735 V | 70 / 90 / 125 | 111 / 139 / 193 |

The current now follows the supply more, by about plus and minus 9% from 0.665 to 0.735 V at tt against 3% before, because vref moves by about 13 mV over that span.

We tried other degenerations in the same scratch runs. An rvt triode device with its gate at vdd was flat over temperature (ratio 0.97 from -40 to 125 C), so the ring lost its compensation. An lvt device alone with its gate at vref gave the right slope and spread, but it followed vref's own error at the crossings, 18% low with slow devices and fast passives.

## Figures

All figures below are from the schematic with the estimated wire load, each run with one ngspice job (`-j 1`) and its own folder. Before is commit 9d81fde. After is commit b4fe58c. The crossings after the change come from the drift-only mode of the oscillator bench (bench vco_drift), which the project rows use. The full bench at slow devices, fast passives and -40 C gave the same margin to the fourth decimal (19.4975%).

| Crossing | Command | Drift before (%) | Margin before (%) | Drift after (%) | Margin after (%) |
|---|---|---|---|---|---|
| Slow devices, fast passives, -40 C | `signoff sim signoff/anktune.toml vco --corner slow --at res_scale=0.8 --at cap_scale=0.8 --at temp=-40` (vco_drift after) | 17.19 | -12.53 | 2.27 | 19.50 |
| Slow devices, fast passives, 125 C | `... --corner slow --at res_scale=0.8 --at cap_scale=0.8 --at temp=125` | 18.42 | -6.79 | 2.06 | 28.31 |
| Fast devices, slow passives, -40 C | `... --corner fast --at res_scale=1.2 --at cap_scale=1.2 --at temp=-40` | 23.22 | -22.80 | 5.50 | 11.30 |
| Fast devices, slow passives, 125 C | `... --corner fast --at res_scale=1.2 --at cap_scale=1.2 --at temp=125` | 27.45 | -24.04 | 5.28 | 22.88 |

Fast and hot at 0.665 V (`signoff sim signoff/anktune.toml vco_drift --corner fast --at vdd=0.665 --at temp=125 -j 1`, commit b4fe58c) the margin is 27.23%, against 27.25% in make crossings at commit ed31adf.

The vco bench at the corners (`signoff sim signoff/anktune.toml vco --corner NAME -j 1`):

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| Covered range (GHz) | 2.73 to 9.71 | 2.72 to 9.69 | 2.15 to 7.61 | 2.12 to 7.51 | 3.09 to 11.26 | 3.26 to 11.88 |
| Least band overlap (%) | 61.41 | 61.43 | 61.85 | 61.95 | 61.30 | 61.03 |
| Kvco ratio | 1.249 | 1.274 | 1.166 | 1.166 | 1.253 | 1.290 |
| Duty error (%, stretch) | 0.77 | 0.57 | 2.05 | 1.73 | 1.06 | 1.78 |
| Fine carry spread (codes) | 0.381 | 0.346 | 0.204 | 0.355 | 0.290 | 0.289 |
| Drift at fixed codes (%) | 3.86 | 3.82 | 7.32 | 1.62 | 1.79 | 3.49 |
| Margin of the drift rule (%) | 17.84 | 18.85 | 15.43 | 27.70 | 19.52 | 16.12 |
| Band for 6.0 GHz (coarse/fine) | 4/8 | 4/7 | 6/6 | 6/5 | 3/8 | 2/4 |
| Kvco at vcm in that band (MHz/V) | 462 | 480 | 418 | 432 | 578 | 618 |
| Ring power at 6.0 GHz (mW) | 0.59 | 0.59 | 0.47 | 0.46 | 0.74 | 0.68 |

Every row of the oscillator bench holds at the three corners, as before, and the stretch varactor_slope row still misses at 1.01. At fast the ring is faster, so 6.0 GHz moves to coarse 2, where Kvco at vcm is 618 MHz/V, above the 600 MHz/V of the band plan.

The noise bench (`signoff sim signoff/anktune.toml noise --corner NAME -j 1`) gives the jitter above 9 MHz below, before at commit 9d81fde and after at commit 83836ef. The starving current now also carries vref's noise and the triode device's, but the vstn filter keeps the sum small against the ring's own jitter.

| Source | slow before | slow after | fast before | fast after |
|---|---|---|---|---|
| vstn bias (fs) | 24 | 48 | 221 | 362 |
| vstn filter (fs) | 31 | 38 | 313 | 261 |
| Ring's own estimate (ps) | 0.69 | 0.73 | 1.22 | 1.04 |

At fast the noise bench's gains deck, which holds five copies of the bias cell with their rings, found no operating point with the sparse solver at the codes that the bench now chooses (3/11/29). The same deck converged with KLU in 25 s (scratch run of the deck from the failed run, schematic of commit b4fe58c). The bench now runs that deck once more with KLU after a failed operating point and prints a note when it does. The fast run above needed the retry.

## vcm and the pump at the crossings

The pump DC deck (`signoff sim signoff/anktune.toml pump_dc --corner NAME --at ... -j 1`) gave the figures below. Before is commit 9d81fde where no other commit is named, and after is commit b4fe58c.

| Crossing | vcm before (V) | vcm after (V) | Up/down mismatch after (%) |
|---|---|---|---|
| Slow devices, fast passives, -40 C | 0.3410 | 0.3410 | 2.73 |
| Slow devices, fast passives, 125 C | 0.3375 (commit ca8fa67) | 0.3375 | 7.95 |
| Fast devices, slow passives, -40 C | 0.3629 (commit ca8fa67) | 0.3629 | 0.98 |
| Fast devices, slow passives, 125 C | 0.4274 | 0.3756 | 2.36 |

vcm holds at both temperatures with slow devices and fast passives, and the row vcm_fast_passives now takes both. With fast devices and slow passives at 125 C, vcm is 0.376 V, 11 mV above the budget, after the start-up fix. The threshold-difference reference rises by 13 mV from -40 to 125 C with fast devices, and the four crossings span 38 mV against the 30 mV window, so no trim of Rcm brings all four inside. The row vcm_slow_passives stays at -40 C alone.

The whole pump bench gives an up/down mismatch of 7.95% with slow devices and fast passives (`signoff sim signoff/anktune.toml pump --corner slow --at res_scale=0.8 --at cap_scale=0.8 -j 1`) and 5.69% fast and hot at 0.665 V (`... pump --corner fast --at vdd=0.665 --at temp=125 -j 1`), both at commit b4fe58c. The pump's reference comes from the threshold-difference core, which this change leaves as it was, so the mismatch stays where it was (7.95% at commit 2971dea and 5.80% at commit ed31adf) and remains over its 5% budget.

## Start-up

The bias cell alone (schematic of commit b4fe58c, 100 ns supply ramp, 0.5 ns step, scratch runs) started at tt, slow, fast, slow and cold, fast and hot at 0.665 V, and at both passives crossings at -40 and 125 C. vcm and vstn were at their operating points to the fifth decimal 300 ns after the ramp ended.

## CI time

The rows at their own conditions (`signoff sim signoff/anktune.toml vco_drift -j 2` and `... pump_dc -j 2`, commit 54b865e) judged drift_margin_fast_passives met at 19.50 and 28.31%, drift_margin_slow_passives met at 11.30 and 22.88%, vcm_fast_passives met at 0.3410 and 0.3375 V and vcm_slow_passives met at 0.3629 V.

Each vco_drift run at the passives crossings took 2.9 to 3.3 CPU-minutes (68 to 71 ring runs), against 6.0 to 6.4 for the whole bench at the same crossings before the change, so the four drift rows add about 13 CPU-minutes. The two vcm rows at slow add one pump DC deck of about 0.4 CPU-minutes.

## Not run

The model, loop, behavioural loop and divider benches were not run after the change, nor the noise bench at tt. The model bench runs three ngspice threads at once, more than the cores given here, and its tables reuse the noise bench's gains deck. The fast corner's higher Kvco at 6.0 GHz and the faster fast ring reach the loop's bandwidth and lock rows, which are therefore not known after this change. make crossings was not run, so doc/crossings.md still shows the older design.

## With the vcm mismatch cell

The bias cell now also holds the wide, degenerated threshold-difference core and mirror of the note on vcm over the mismatch seeds. vcm, and vref with it, follows the devices more than the passives and rises about 20 mV from -40 to 125 C at every corner. With the 2-fin LVT triode device and 96-fin mirror as above, the merged cell (commit 6fafb4d, schematic) met drift_margin_fast_passives at 15.88 and 18.26% but missed drift_margin_slow_passives at -8.00% (-40 C) and -0.27% (125 C), in `ANKTUNE_WORKERS=1 signoff sim signoff/anktune.toml pump_dc vco_drift -j 2`. The starving current's slope from -40 to 125 C had risen from 1.7 to 2.0, because the LVT device near its threshold follows vref's rise.

The triode device is now a 1-fin SLVT device at 40 nm, further into inversion, with the 7 kOhm resistor kept, and the starving mirror has 116 fins (114 uA at tt and 25 C, slope 1.6). The drift-only runs (`ANKTUNE_WORKERS=1 signoff sim signoff/anktune.toml vco_drift --corner CORNER --at res_scale=S --at cap_scale=S --at temp=-40,125 -j 2`, commit c656e4d, schematic) give:

| Crossing | Margin, -40 C (%) | Margin, 125 C (%) | Limit |
|---|---|---|---|
| Slow devices, fast passives (drift_margin_fast_passives) | 4.45 | 12.24 | at least 0 |
| Fast devices, slow passives (drift_margin_slow_passives) | 12.52 | 19.09 | at least 0 |

Both rows hold at both temperatures, with less margin than before at the low crossing when cold. The new device was chosen from scratch operating points of the bias cell alone, not from ring runs, and was run once.

The pump DC deck (`... pump_dc`, schematic) gave vcm 0.3399 and 0.3590 V with slow devices and fast passives (commit 6fafb4d) and 0.3407 and 0.3563 V with fast devices and slow passives (commit 35fed44), at -40 and 125 C, all within 0.335 to 0.365 V. vcm_slow_passives now takes both temperatures. The pump's up/down mismatch there is 2.99 and 10.23% with slow devices and fast passives and 1.00 and 2.36% with fast devices and slow passives.

The oscillator bench (`ANKTUNE_WORKERS=1 signoff sim signoff/anktune.toml vco --corner CORNER -j 1`, commit 35fed44, schematic) gives:

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Covered range (GHz) | 2.70 to 9.61 | 2.13 to 7.55 | 3.18 to 11.57 | at most 5, at least 6.5 |
| Least band overlap (%) | 61.48 | 61.89 | 61.00 | at least 30 |
| Kvco ratio | 1.250 | 1.166 | 1.265 | at most 2.5 |
| Duty error (%) | 0.49 | 1.80 | 0.37 | at most 2.5 |
| Fine carry spread (codes) | 0.322 | 0.319 | 0.459 | at most 0.5 |
| Margin of the drift rule (%) | 16.65 | 18.04 | 17.61 | |
| varactor_slope | 1.014 | 1.014 | 1.013 | at most 0.6, missed as before |

The noise, model, loop, behavioural loop and divider benches, the start-up check and make crossings were not rerun with the combined cell, nor the pump bench at slow and fast.
