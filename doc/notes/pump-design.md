# Proportional path: bias, PFD, charge pump and BBPD

These four cells make the proportional path and the phase decision of the hybrid loop. All devices are written out by hand, so none of the cells needs a kit cell.

## Bias

The reference is the difference of gate voltage between an RVT and an SLVT nmos carrying equal current in a self-biased loop. The two flavours differ in work function alone, so the difference stays at 0.127 to 0.132 V over the three processes and -40 to 125 C. The core current is that difference over Rref (6.4 kOhm, scaled by res_scale), so Icp x R does not depend on the resistor spread. vref is the core current through Rcm (17.7 kOhm). A shunt regulator (a differential pair driving an nmos shunt against a 40 uA pmos source, with 1 pF on vcm) makes vcm a low-impedance copy of vref. A skewed inverter on the nmos gate pulls the pmos gate down until the core conducts.

| Port | Dir | Meaning |
|---|---|---|
| vdd, vss | supply | |
| vcm | out | 0.35 V, far end of the loop resistor |
| ibias | out | 10 uA at tt into the pump's reference diode |
| vstn | out | gate of a diode-connected nmos_rvt (l=20n, 4 fins) fed by 40 uA at tt |

## PFD

Each flip-flop is a dynamic stage with its data input tied high, made static by a weak keeper pair. The reset is the NAND of up and dn and one inverter, which sets a pulse of 25 to 60 ps. Each output has an inverter for the pump's switches, and a second inverter gives the complement. The reset input clear forces the NAND's output low, which holds both flip-flops idle. The logic drives it (top port pfd_rst) while the dividers are held and until the first divided edge after their release.

| Port | Dir | Meaning |
|---|---|---|
| ref, div | in | buffered reference and fdiv |
| up, upb | out | up pulse and its complement |
| dn, dnb | out | down pulse and its complement |
| clear | in | 1 holds both flip-flops idle |

## Charge pump

A binary DAC of nmos fins (a base of six units and bits of 1, 2, 4 and 8) sets the sum current, which a pmos diode mirrors into the up source. Both sources run all the time. The PFD's complementary outputs steer each source either to vprop or to the node dump, and an amplifier with complementary pairs sets the down source's gate so that dump equals vprop. Up and down then match at the vprop level, using the sources themselves as their replica. pump_en low pulls both source gates to their rails and grounds the DAC's reference. pump_cal high adds one DAC fin's current into vprop, which is 7/16 of the trim step at the output. The loop filter (R to vcm, C2 to ground) is inside the cell.

| Port | Dir | Meaning |
|---|---|---|
| up, upb, dn, dnb | in | from the PFD |
| icp0 to icp3 | in | trim code, Icp = (6 + code) steps |
| pump_en | in | high turns the pump on |
| pump_cal | in | high adds the calibration current into vprop |
| ibias | in | reference current from the bias cell |
| vcm | in | far end of R |
| vprop | out | proportional node |

## BBPD

A StrongARM latch, clocked by ref, compares div with its own complement from an inverter, which doubles the slope at the crossing. A NAND latch holds the decision through the precharge. late is 1 when div was still low at the reference edge, that is when the divided clock lags.

| Port | Dir | Meaning |
|---|---|---|
| ref, div | in | buffered reference and fdiv |
| late | out | 1 when the divided clock lags the reference |

## Transistors

| Cell | Transistors | Budget |
|---|---|---|
| bias | 18 | 25 |
| pfd | 32 | 60 |
| charge_pump | 37 | 40 |
| bbpd | 21 | 25 |

## Results

The figures come from the pump bench (`signoff sim signoff/anktune.toml pump --corner NAME`), one run a corner on the final schematics. Mismatch figures are the worst of eight fixed seeds. In the lock runs a 30 fF capacitor stands in for the ring's three split varactors on vprop (see the note on the bench's time step).

| Figure | tt | slow | fast | Target |
|---|---|---|---|---|
| spur_dbc | -54.3 | -55.9 | -53.0 | at most -33 |
| kvco_mhz_per_v | 427 | 379 | 458 | |
| static_offset_ps | 0.55 | 0.78 | 0.47 | |
| pfd_reset_ps | 36.9 | 55.1 | 25.7 | 25 to 60 |
| icp_ua (code 7) | 70.8 | 57.0 | 90.7 | about 70 at tt |
| icp_mismatch_pct | 1.65 | 4.95 | 1.91 | under 5 |
| trim_ratio | 3.27 | 3.09 | 3.32 | at least 3 |
| trim_step_max_pct | 15.8 | 13.8 | 15.9 | at most 17 |
| vcm_v | 0.3514 | 0.3449 | 0.3545 | 0.35 within 0.015 |
| bbpd_offset_ps (3 sigma) | 0.76 | 1.26 | 0.71 | under 1 |

Icp follows 1/res_scale, so Icp x R is the same at every corner. The BBPD offset misses its target at the slow corner, and the pulse at the fast corner clears 25 ps by 0.7 ps only. The mismatch at the slow corner meets 5% by 0.05%.
