# Divider bench: div2 clocked with the ring's own node

## Cause

The count deck clocked div2 from an ideal pulse with 20 ps edges through a kit INVx2 written out as devices, which gave edges near 10 ps. In the loop div2 hangs on the ring's node p2, whose edges at 6.5 GHz are about twice as slow, so the count, duty and delay figures were taken with a sharper clock than the dividers will ever see.

## Fix

The deck's RING NODE section now holds a B source on div2's input that repeats the shape of p2 at the deck's count frequency, rising through mid-rail at time zero. The shape comes from the bench's own ring run at its highest band (coarse 7, fine 0, integral bank off, at the faster end of vprop), folded over its whole periods as in the pump bench (bench/ring_shape.py). That run carries div2 on p2, so the recorded node already holds div2's load, and the source drives the input directly. The node carries hundreds of femtofarads of varactors, against a few of div2's clock input.

One shape serves every count frequency, scaled in time, so its edges keep their share of the period. We checked the scaling against the pump bench's ring run at the 6.0 GHz band (codes 4/7/44 at tt), where p1 rose in 23.3 ps and fell in 27.4 ps (20/80). The fastest band's p2, scaled to 6.0 GHz, gives 22.0 and 25.8 ps, so the scaled shape is within 6% near the loop's frequency. Above the ring's highest frequency, where the headroom search runs, the shape is an extrapolation.

| p2 of the ring, 20/80 (ps, tt) | rise | fall |
|---|---|---|
| At 9.861 GHz, as run | 13.4 | 15.7 |
| Scaled to 6.5 GHz | 20.4 | 23.7 |

## Figures

Divider bench at tt, schematic, `ANKTUNE_WORKERS=1 signoff sim signoff/anktune.toml div --corner tt -j 1`, each run in an exported copy of its commit: before at commit 9d81fde (pulse through INVx2), after at commit ee629e2 (p2's shape).

| Figure | 9d81fde | ee629e2 |
|---|---|---|
| Count errors, 5.0 and 6.5 GHz, every ratio | 0 | 0 |
| Duty error (%) | 4.304 | 4.300 |
| fdiv duty at 6.0 GHz, ratio 2 | 0.5025 | 0.5025 |
| fdiv delay after the input's rising edge (ps) | 59.58 | 64.27 |
| divmod power (mW) | 0.006966 | 0.007020 |
| Highest counting input (GHz) | 19.309 | 19.309 |
| Headroom over the ring's 9.861 GHz (%) | 95.81 | 95.81 |
| Bench CPU (minutes) | 6.54 | 4.86 |

At slow and fast the bench ran before at commit 9d81fde and after at commit d625cf0 (the compensated divider, which does not touch the count decks), in the same way:

| Figure | slow before | slow after | fast before | fast after |
|---|---|---|---|---|
| Count errors | 0 | 0 | 0 | 0 |
| Duty error (%) | 4.155 | 4.156 | 4.388 | 4.388 |
| fdiv duty at 6.0 GHz, ratio 2 | 0.5041 | 0.5041 | 0.5016 | 0.5016 |
| fdiv delay (ps) | 82.57 | 88.82 | 44.88 | 48.34 |
| divmod power (mW) | 0.007135 | 0.007142 | 0.007264 | 0.007282 |
| Highest counting input (GHz) | 15.177 | 15.177 | 22.419 | 22.419 |
| Headroom (%) | 96.38 | 96.38 | 95.52 | 95.52 |
| Bench CPU (minutes) | 8.35 | 4.89 | 10.71 | 10.50 |

p2 at the ring's highest band rose in 19.7 ps and fell in 19.0 ps at slow (7.728 GHz), and rose in 9.9 ps and fell in 16.1 ps at fast (11.466 GHz). Scaled to 6.5 GHz these are 23.5 and 22.5 ps at slow, and 17.5 and 28.5 ps at fast.

fdiv's delay grew by 4.7 ps at tt, 6.2 ps at slow and 3.5 ps at fast, the slower input edge reaching div2's threshold later. The model takes this delay from the same function (block_figures, which the model and loop benches call), so its divider latency will grow by as much when the model bench next runs. The headroom search passed at every one of its five probes in both runs at tt, so 19.309 GHz is the top of its bracket (twice the ring's maximum) and not a limit of the dividers. Its last probe passed at slow and fast as well, before and after. The bench is cheaper at tt and slow because the B source replaces the inverter's devices and edges. At fast the count runs start at a 2 ps step in both, and the CPU is nearly the same.
