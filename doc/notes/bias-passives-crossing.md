# Bias reference at the passives crossings

The threshold-difference core sets its current as the RVT-SLVT gate difference over Rref, and vcm is that current mirrored into Rcm. The ratio Rcm/Rref holds vcm steady as the passives move together, but with four fins the gate difference itself fell with the current when Rref was low. With slow transistors and fast passives (res_scale 0.8, ss, 0.665 V, 125 C) the four-fin core ran at a high current density and its gate difference dropped from 0.124 to 0.112 V. vcm was then 0.316 V, 34 mV low, and Icp x R 20% below tt (make crossings at commit ed31adf).

## Fix

- The core pair has 16 fins each, which puts both devices near weak inversion, where the difference stays close to the threshold split at any current.
- The start-up pull-down has 4 fins in place of 2, so that it still pulls kick low against the larger core's lower ngate.
- Rcm is 17.9 kOhm in place of 17.7 kOhm, which puts the midpoint of the two passives crossings at 0.350 V and leaves tt 8 mV high.

The same change was made once before (commit fca8b80) and reverted, because the model bench then stopped at fast. The cause and its fix are in the next section.

## Operating points of decks with several bias cells

With the 16-fin core the noise bench's gains deck, which holds five copies of the bias cell, each with a ring and an idle pump, found no operating point at fast (-40 C). We ran that deck's operating point alone (a scratch copy with a two-step transient, schematic of commit 2971dea) at the codes that the model bench chose at fast with the 16-fin core (3/8/35). Dynamic gmin, true gmin and source stepping all failed, and the bias cell's nodes were the first that had not converged, far outside the rails (vcm_rest at -19 V). At codes 3/8/34, those of the four-fin core, the same deck converged, so the failure depends on the codes as well as on the core.

Every deck that takes an operating point with the bias cell now starts each copy from the cell's own levels, those of bias_point, the operating point of the bias cell alone at the deck's temperature, as .nodeset lines with the port nets renamed to the deck's. bench/ring.py (bias_start) writes them for these decks:

- the pump bench's DC, lock, balance and restart decks, through their bias start section, which the model bench also runs
- the noise bench's pump-noise and input decks
- the whole-loop deck of the loop bench and the deck of the behavioural loop bench

The noise bench's ring-cell decks (gains, ISF, tuning noise and dividers) start each copy from the same levels through bias_guess in bench/noise.py, which also starts the ring's filter node vstn_quiet.

With the nodesets of commit 940beb9 the gains deck at 3/8/35 converged in 6 s. The whole-loop deck at fast (scratch run on the model bench's netlist) converged at codes 0/8/32 both ways. At 3/8/35 its first try failed without the nodesets, and the loop bench's retry with the sparse solver converged. With the nodesets it converged at the first try. The behavioural loop deck converged both ways. The ring decks skip their operating point and start the bias cell from the same levels, as before.

## Figures

All figures below are from the schematic with the estimated wire load. The runs were made at commit 2971dea, each with one ngspice job (`-j 1`) and its own folder. The figures before the change are those of make crossings at commit ed31adf.

| Condition | Command | vcm before (V) | vcm (V) | Icp x R (mV, against tt) | Up/down mismatch (%) | Wall time (s) |
|---|---|---|---|---|---|---|
| tt | `signoff sim signoff/anktune.toml pump --corner tt -j 1` | 0.351 | 0.358 | 2635 | 1.82 | 451 |
| Slow devices, fast passives | `... pump --corner slow --at res_scale=0.8 --at cap_scale=0.8 -j 1` | 0.316 | 0.338 | 2216 (-15.9%) | 7.95 | 436 |
| Fast devices, slow passives | `... pump --corner fast --at res_scale=1.2 --at cap_scale=1.2 -j 1` | 0.360 | 0.363 | 2800 (+6.3%) | 0.98 | 432 |

vcm now lies within 0.35 V plus or minus 15 mV at tt and at both passives crossings. The project rows vcm_fast_passives and vcm_slow_passives keep those two crossings. The same two pump runs judged them met at 0.3375 and 0.3629 V at commit ca8fa67, which adds the rows, and again at commit 4d5fc7f, where the pump bench runs from its plain decks and the bench fills their bias start section. Icp x R still falls 16% at the slow-device crossing, which the gain trim takes up (its ratio there is 2.96). The pump's up/down mismatch at that crossing rose from 7.07 to 7.95%, because the higher vcm leaves the up source less headroom, and it stays on the pending list. The rows now read vcm from the pump bench's DC deck alone (bench pump_dc), the same deck and measurement, which on the tree of commit e7deae2 gave 0.3375 V with slow devices and fast passives in 22 s (`signoff sim signoff/anktune.toml pump_dc --corner slow --at res_scale=0.8 --at cap_scale=0.8`, schematic), against about 7 minutes for the whole pump bench at each crossing.

The other benches were run at the same commit:

- `signoff sim signoff/anktune.toml model --corner fast -j 1` ran through in 18.4 minutes, and every model row has a figure: bandwidth 9.56 to 9.63 MHz, peaking 0.083 dB, cold start 28.1 us, no lol in the ramps, 5.50 ps between band steps and no band step, and jitter 7.63 ps (judged at slow alone).
- `signoff sim signoff/anktune.toml vco --corner tt -j 1` gave the rows of make crossings at commit ed31adf within 0.1%: range 2.73 to 9.69 GHz, overlap 61.5%, Kvco ratio 1.276, fine carry spread 0.41 codes, duty error 0.57% and a drift margin of 17.9%.
- `signoff sim signoff/anktune.toml noise --corner fast -j 1` ran through in 262 s. The bias cell's noise through vcm is 52.7 nV/rtHz (275 fs of jitter above 9 MHz).

## Core size and start-up

Scratch runs of the bias cell alone (operating point, bias.sp of commit 2971dea with the fin counts edited, the pump's reference diode on ibias) at the three corners and the four crossings gave vcm as below.

| Core fins, pull-down fins | tt | slow | fast | Slow devices, fast passives | Fast devices, slow passives | Slow and cold | Fast and hot at low supply |
|---|---|---|---|---|---|---|---|
| 4, 2 (Rcm 17.7 kOhm) | 0.351 | 0.345 | 0.355 | 0.315 | 0.360 | 0.341 | 0.347 |
| 16, 4 | 0.358 | 0.354 | 0.360 | 0.337 | 0.363 | 0.350 | 0.355 |
| 24, 4 | 0.358 | 0.354 | 0.360 | 0.339 | 0.362 | 0.350 | 0.355 |
| 32, 4 | 0.358 | 0.354 | 0.359 | 0.339 | 0.402 | 0.350 | 0.375 |
| 32, 6 | 0.358 | 0.354 | 0.359 | 0.339 | 0.362 | 0.350 | 0.354 |

We kept 16 fins. Larger pairs raise vcm at the slow-device crossing by only 1 to 1.5 mV more, and 32 fins need a stronger pull-down, since with 32 fins and the 4-fin pull-down kick sat at 0.37 V with fast devices and slow passives and the start-up device held the core 40 mV high. What remains at the slow-device crossing comes from the threshold difference (0.125 V against 0.129 V at tt) and from the mirror, whose ratio of vref to the core's source level falls 3.8% at 0.665 V and 125 C.

The 16-fin cell started from a 100 ns supply ramp at all seven conditions (scratch runs, 0.5 ns step), with vcm within 1% of its operating point 99 to 104 ns after the ramp began.

## CI time

The two project rows make CI run the pump bench at both passives crossings. At commit 4d5fc7f the run with slow devices took 443 s of wall time (441 s of ngspice CPU) and the run with fast devices 435 s (432 s), each with one ngspice job.

Note that `signoff sim` runs every row's conditions at the corner it is given, whatever the row's corners. `signoff sim signoff/anktune.toml pump --corner slow -j 1` at commit ca8fa67 ran the pump bench three times (slow, slow with the passives at 0.8 and slow with them at 1.2, which is slow itself again) in 1482 s of wall time. We did not run `signoff run`, so whether CI keeps to each row's one corner was not checked.
