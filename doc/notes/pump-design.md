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

The figures come from the pump bench (`signoff sim signoff/anktune.toml pump --corner NAME`, schematic, one run a corner, at commit 8993854 with the ring and logic merged). Mismatch figures come from eight fixed seeds. The lock runs, the spur and the currents named for the loop are at trim code 8, the loop run's code. The reference reaches the PFD and the BBPD through two INVx2-sized stages, and fdiv through a copy of the counter's last output stage and its three-fin inverter, loaded by the counter's feedback gate. In those lock runs a 30 fF capacitor stood in for the ring's three split varactors on vprop. The lock deck now holds the ring's divider and varactors, with the ring's nodes driven by their own shapes (see the note on the pump's ring load).

| Figure | tt | slow | fast | Target |
|---|---|---|---|---|
| spur_dbc (worst seed) | -52.6 | -56.0 | -49.1 | at most -33 |
| kvco_mhz_per_v (ring runs at the 6.0 GHz codes) | 468 (4/7/35) | 385 (7/9/32) | 572 (3/8/31) | |
| bbpd_balance_ps (fdiv after ref at the inputs) | 2.79 | 3.44 | 2.01 | |
| pfd_pump_balance_ps (vprop holds at vcm) | -8.47 | -9.67 | -7.44 | |
| lock_vprop_offset_mv | 7.26 | 8.15 | 6.26 | |
| pfd_reset_ps | 37.1 | 55.2 | 26.0 | 25 to 60 |
| icp_at_loop_code_ua (code 8) | 75.9 | 61.0 | 97.4 | |
| icp_mismatch_pct (code 8) | 1.78 | 5.17 | 2.01 | under 5 |
| trim_ratio | 3.27 | 3.08 | 3.32 | at least 3 |
| trim_step_max_pct | 15.8 | 13.7 | 15.9 | at most 17 |
| vcm_v | 0.3514 | 0.3449 | 0.3545 | 0.35 within 0.015 |
| cal_ua | 2.39 | 1.95 | 3.05 | |
| cal_step_mv | 81.4 | 79.6 | 83.1 | |
| cal_codes | 7.76 | 6.46 | 9.86 | |
| restart_ns (pump_en to 90%) | 25.0 | 30.8 | 19.3 | |
| bbpd_offset_ps (3 x rms from the nominal seed) | 1.61 | 2.10 | 1.27 | under 1 |

Icp follows 1/res_scale, so Icp x R is the same at every corner. lock_vprop_offset_mv is R x Icp x (bbpd_balance - pfd_pump_balance) / T, the level above vcm at which vprop settles once the BBPD has balanced the loop. The loop bench holds vprop 8.6 mV (tt) and 9.0 mV (slow) above its rest level in lock (lock_vprop_offset_mv, runs at commit 8993854), and 6.0 mV at fast (from the waves of the run at commit 072cf77).

The mismatch at code 8 misses 5% at the slow corner by 0.17%. At code 7 it was 4.95% there.

Every seed's BBPD balance lies above the nominal one, by 0.07 to 0.89 ps at tt, so bbpd_offset_ps, taken from the nominal balance, holds a common shift besides the spread. About the seeds' own mean the spread is 0.83 ps (tt), 1.36 ps (slow) and 0.61 ps (fast) at three sigma. The same lean was there with the earlier drive (seven of eight seeds above the nominal at slow), and it grew as the slower fdiv edge of the divider's drive came in.

## Restart after pump_en

With pump_en low both source gates sit at their rails and the DAC's reference is grounded. After pump_en rises, the up source's gate (pbias, 100 fF) and the down source's gate (nbias, 1 pF, charged by the dump amplifier) must settle. The bench holds vprop at 0.35 V with both sources idle, reads each source's drain current, and takes the time from pump_en at mid-rail until the slower one last rises through 90% of its settled value. The two sources take about as long (30.8 ns up and 30.3 ns down at slow); the slower is the up source at tt and slow and the down source at fast. The logic holds the PFD for its pump wait after pump_en rises, and the loop model carries the restart as measured.
