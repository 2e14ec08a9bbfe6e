.subckt varactor_split node vprop
* PMOS with its gate on the tuning terminal and source, drain and n-well on the ring node. The channel
* inverts while the node is more than a threshold above the gate, so a higher tuning voltage gives less
* capacitance and a faster ring.
* half the fins RVT and half LVT, 80 each for a Kvco near 450 MHz/V at 6 GHz at tt
Nrvt node vprop node node pmos_rvt l=20n nfin=80
Nlvt node vprop node node pmos_lvt l=20n nfin=80
.ends varactor_split
