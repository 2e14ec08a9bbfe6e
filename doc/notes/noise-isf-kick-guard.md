# Noise bench: ISF readings that disagreed between kick sizes

The ring's ISF is read from kicks of two sizes (0.4% and 0.8% of the charge that the supply gives one node in a cycle), and the two readings must agree to 5% of the ISF's peak. In the first run at tt they differed by 6.4%, at the kicks of phase 1/3 on p1 and p3 alone, where the larger kick read 161 and 186 s/C away from the smaller one against a peak of 2900 s/C. Every other phase agreed within 1%.

## Cause

The shift of a kick was read from the edges between one period after it and the next kick. At phase 1/3 one node crosses mid-rail just as the next kick lands on it, and its interpolated crossing moved with that kick, by twice as much in the ring with the larger kick. The edge was counted in the earlier kick's reading.

## Fix

- The window ends a tenth of a period ahead of the next kick, so an edge that the next kick can reach is left out. Each window still holds five or six edges.
- With the guard, the two sizes agree within 0.9% of the peak at tt, 1.0% at slow and 1.1% at fast (noise bench decks run outside signoff on the schematic, codes 3/8/32, 6/6/32 and 0/4/32).
- The bench fails when the two readings differ by more than 5% of the peak.
