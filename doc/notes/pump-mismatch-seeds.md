# Charge pump: up/down mismatch over the mismatch seeds

The pump bench's icp_mismatch_pct is taken on the nominal pump alone. It is the largest of (up - down) over their mean at vprop 0.15, 0.25, 0.35, 0.45 and 0.55 V, at trim code 8. The mismatch run (`make mismatch`, commit 6537ac6, schematic, tt) runs the same deck once for each of 64 seeds, with threshold mismatch in the pfd, charge_pump and bbpd cells.

## What was seen

The nominal pump gives 1.78%. Over the seeds the figure runs up to 26.9% (seed 34), with a mean of 6.4%, and 36 of the 64 seeds miss the 5% budget. Every large value sits at an end of the vprop range:

| vprop (V) | 0.15 | 0.25 | 0.35 | 0.45 | 0.55 |
|---|---|---|---|---|---|
| Largest magnitude over the seeds (%) | 26.9 | 4.5 | 2.8 | 4.8 | 18.3 |
| Seeds over 5% | 25 | 0 | 0 | 0 | 16 |
| rms over the seeds (%) | 6.8 | 1.9 | 1.2 | 1.4 | 5.1 |

The split by level was read from the run's pump_dc_seed waveforms with the bench's own averaging windows, by a one-off script that is not committed.

## Cause

The dump amplifier sets the down source's gate so that dump equals vprop, and any offset of the amplifier leaves dump away from vprop. Each source then sees another drain voltage on vprop than it saw in dump. At 0.15 V the down source has only 0.15 V across it, and at 0.55 V the up source has the same, so near either end a few millivolts of offset move the current by several percent.

The same one-off script correlated each seed's signed mismatch with its drawn threshold shifts. At 0.15 V the strongest devices are the four-fin SLVT loads of the pmos pair (Nota_nlo +0.55, Nota_nld -0.46) and then the pair itself (Nota_pdump +0.37, Nota_pprop -0.29). At 0.55 V they are the four-fin loads of the nmos pair (Nota_po -0.63) and its pair (Nota_np +0.48, Nota_nd -0.37). This points at the amplifier's input offset, in which the four-fin loads weigh most, rather than at the sources or the DAC.

## Fix

Not built. The amplifier's loads and pairs need more fins or more length. The rms at 0.15 V is already above the 5% budget, so the offset must come down several times before every seed holds 5% at the ends of vprop. The loop holds vprop near 0.36 V in lock, where no seed exceeds 2.8%, so the spur and the lock runs do not show the miss.

## At the seeds' own vcm

In lock vprop rests at vcm, and with the bias cell among the mismatch cells each seed has a vcm of its own. The bench therefore runs each seed's pump once more with vprop forced at the vcm of that seed's bias cell at rest, and prints the mismatch there. With the bias cell of commit 9d81fde the seeds' vcm ran from 0.203 to 0.462 V at tt, wider than the 0.24 to 0.46 V that the design review estimated for 3 sigma. The mismatch at each seed's own vcm stayed small all the same, because there the dump amplifier balances at the level that vprop rests at.

| Run (schematic, 8 seeds, trim code 8) | Mismatch at vprop 0.15 to 0.55 V, worst seed (%) | Mismatch at the seed's own vcm, worst seed (%) | Nominal pump at its own vcm (%) |
|---|---|---|---|
| tt, bias cell of 9d81fde (commit 9f8f025) | 11.90 | 0.90 | 0.45 |
| tt, commit 3da9c39 | 10.42 | 1.28 | 0.48 |
| slow, commit 65685b6 | 17.91 | 1.81 | 0.46 |
| fast, commit 65685b6 | 8.52 | 1.98 | 0.92 |

Each run is `ANKTUNE_WORKERS=1 ANKTUNE_SEED_CURRENTS=1 signoff sim signoff/anktune.toml pump --corner CORNER -j 1` on the tree of the commit named. The 5% budget holds at every seed's own vcm. Over vprop 0.15 to 0.55 V it is still missed at the ends of the range, as above, and the dump amplifier is not yet resized.
