# Charge pump: dump amplifier out of range and ringing

The up and down sources run all the time. An idle source is steered into the node dump, and an amplifier sets the down source's gate (nbias) so that dump equals vprop. Up and down then match at the vprop level whatever the sources' output resistance, and the same devices serve as their own replica.

## Out of range at vprop 0.55 V

The first amplifier had an SLVT nmos pair with RVT pmos loads and an SLVT pmos pair with RVT nmos loads. At vprop 0.55 V the nmos pair's sources sat at about 0.36 V and its drains at 0.37 V, so the pair was in triode and the amplifier had almost no gain. dump settled 45 mV above vprop and the currents were 8% apart.

We swapped the flavours: RVT pairs, whose larger gate voltage leaves drain headroom, with SLVT loads, whose smaller gate voltage raises the drain level.

## Ringing after the pair grew

In the first pump bench run at tt the worst mismatch seed gave a ripple fundamental of 11 mV, ten times the nominal. The amplifier's pairs had two fins, and the seeds drew pair offsets of up to 64 mV. An offset of dump from vprop becomes charge on vprop each time a source is switched over. We gave the pairs eight fins and the loads four, and raised the tails to 10 uA so that each pair's output stays saturated where only that pair works.

With those changes the loop rang: after a 0.1 V step of vprop, dump still swung by 50 to 120 mV after 20 ns at the slow corner. The 300 fF on dump put its pole close to the loop's crossover. We cut it to 50 fF, and dump then settled within 5 mV in 10 ns at 0.25 to 0.45 V.

## Ends of the range

At the slow corner the down source runs at about 0.13 V drain voltage when vprop is 0.15 V, and the up source is close to triode when vprop is 0.55 V. The down source became RVT with 48 fins, which puts nbias where both amplifier halves have headroom at both ends, and the pmos tail went to eight fins. In scratch runs of the forced-vprop deck at the slow corner (schematic) the worst mismatch fell from 11.6% to 5.2%. The pump bench gives the figures at each corner.
