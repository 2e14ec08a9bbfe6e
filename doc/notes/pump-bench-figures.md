# Pump and divider benches: figures that did not measure what their names said

## Cause

- static_offset_ps was the largest BBPD balance point over the seeds. The loop's static offset is set by the PFD and the pump as well: once the BBPD has balanced the loop, vprop settles where the pump's net charge is zero, and that happens only at the PFD-pump balance. The behavioural loop locked with vprop 7.9 mV above its rest level, about 12 ps of PFD-pump offset.
- icp_ua was taken at code 7 while the loop runs at code 8, and the lock runs and the spur were at code 7 too.
- In the top, fdiv carries the PFD's div input (3 fins), the BBPD's complement inverter and input device (32 fins) and the counter's own feedback gate (3 fins). The div bench loaded it with two INVx1-sized inverters (12 fins), and the pump bench drove the BBPD's div input from two six-fin drivers, far stronger than the counter's three-fin output inverter.

## Fix

- The pump bench prints bbpd_balance_ps (the nominal BBPD's balance, fdiv after ref at its inputs), pfd_pump_balance_ps (fdiv after ref at the PFD's inputs at which vprop holds at vcm, by secant steps of lock runs) and lock_vprop_offset_mv (R x Icp x their difference over the reference period).
- The current is printed as icp_at_loop_code_ua beside icp_loop_code, and the lock runs and the spur are at code 8.
- The pump bench drives fdiv through a copy of the counter's last output stage and its three-fin inverter, loaded by the feedback gate's devices, and the search deck loads both clocks with the PFD's inputs as well. Delays are read at the detectors' inputs.
- The div bench loads fdiv with the PFD and the BBPD themselves.

## Figures before and after

Pump bench at tt (schematic), before at commit bc5fb50 and after at commit 8993854. The ring and the bias cell changed between the two as well, which moves kvco_mhz_per_v and with it the spur.

| Figure | Before | After |
|---|---|---|
| BBPD balance (ps) | 0.55 (static_offset_ps, worst seed) | 2.79 (bbpd_balance_ps, nominal) |
| PFD-pump balance (ps) | not measured | -8.47 |
| vprop above vcm in lock (mV) | not measured | 7.26 (the loop run holds 8.6) |
| Pump current (uA) | 70.8 at code 7 | 75.9 at code 8 |
| spur_dbc | -54.3 | -52.6 |
| pfd_reset_ps | 36.9 | 37.1 |
| bbpd_offset_ps | 0.76 | 1.61 |

The div bench at tt moved by no more than 0.2% with the real loads (see the note on the dividers).
