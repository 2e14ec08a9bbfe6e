# Bias reference at the passives crossings (tried, reverted)

The threshold-difference core sets its current as the RVT-SLVT gate difference over Rref, and vcm is that current mirrored into Rcm. The ratio Rcm/Rref holds vcm steady as the passives move together, but the gate difference itself fell with the current when Rref was low. With slow transistors and fast passives (res_scale 0.8, ss, 0.665 V, 125 C), the four-fin core ran at a high current density and its gate difference dropped from 0.124 to 0.112 V. vcm was then 0.316 V, 34 mV low, and Icp x R 20% below tt (make crossings at commit ed31adf).

## Change tried (commit fca8b80)

- The core pair grew from 4 to 16 fins each, which puts both devices near weak inversion, where the difference stays close to the threshold split at any current.
- The start-up pull-down grew from 2 to 4 fins, so that it still pulls kick low against the larger core's lower ngate.
- Rcm went from 17.7 to 17.9 kOhm.

## Figures

Pump bench, `signoff sim signoff/anktune.toml pump` on the schematic, after the change (bias cell at commit 9a10f86 with the change applied). The earlier figures are those of make crossings at commit ed31adf.

| Condition | vcm before (V) | vcm after (V) | Icp x R after (mV, against tt) | Up/down mismatch after (%) |
|---|---|---|---|---|
| tt (`--corner tt`) | 0.351 | 0.358 | 2635 | 1.82 |
| Slow devices, fast passives (`--corner slow --at res_scale=0.8 --at cap_scale=0.8`) | 0.316 | 0.338 | 2216 (-16%) | 7.95 |
| Fast devices, slow passives (`--corner fast --at res_scale=1.2 --at cap_scale=1.2`) | 0.360 | 0.363 | 2800 (+6%) | 0.98 |

vcm now lies within 0.35 V plus or minus 15 mV at tt and both passives crossings. Icp x R still falls 16% at the slow-device crossing, which the gain trim takes up. The pump's up/down mismatch at that crossing rose from 7.07 to 7.95%, because the higher vcm leaves the up source less headroom. The vco bench at tt gave the same rows after the change (range 2.73 to 9.69 GHz, overlap 61.5%, Kvco ratio 1.276, fine carry spread 0.41 codes).

## Why it was reverted

In the CI run of commit c59a198 every row held with the 16-fin core, and the project row vcm_fast_passives read 0.338 V, but the model bench stopped at fast: its noise_gains deck, which holds five copies of the bias cell and takes an operating point at -40 C, found none (gmin and source stepping failed, trouble at xbias_rest.ngate), so the fast corner's model rows had no figures. The ring decks start the bias cell from its own operating point and were unaffected. The bias cell is back at four fins until that deck starts the cell from the levels of its own operating point, and R3-9 stays open.
