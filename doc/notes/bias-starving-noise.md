# Bias: noise of the ring's starving bias

The bias cell's PTAT core sets vstn through a 17-times mirror into the 16-fin starving diode, and ring_vco passes vstn through an RC filter (Rstn, Cstn) to vstn_quiet, the node that the footers mirror. The footers set the frequency, so the ring moves by 6 to 41 GHz/V of vstn, 15 to 71 times its gain to vprop. Any noise on vstn_quiet is tuning noise of the oscillator.

## Cause

With 20 kOhm and 10 pF the filter's corner sat near 800 kHz. The loop high-passes the ring's tuning noise near 9 MHz, so every source between 10 kHz and the loop's corner counts in full, and the filter took almost nothing off that band. At tt and 1 MHz the largest parts were the PTAT core's PMOS diode (15 nV/rtHz), the filter resistor (11), the core resistor (11), the core's NMOS diode (8) and PMOS mirror (7). Below the filter's corner the core's flicker noise rose to about 140 nV/rtHz at 10 kHz. The noise bench (schematic, runs of the ring note's four-times ring) gave vstn the largest jitter of the oscillator at every corner:

| Source (ps, 10 kHz to 100 MHz after the 9 MHz high-pass) | tt | slow | fast |
|---|---|---|---|
| vstn bias | 2.32 | 0.76 | 4.89 |
| vstn filter | 0.96 | 0.34 | 2.18 |
| Ring's own estimate | 0.93 | 0.69 | 1.16 |

A larger capacitor alone does not help much. The resistor's own noise integrates to kT/C, and while its corner lies above 10 kHz nearly all of that falls in the band that counts. At 20 kOhm the capacitor would have to be near 0.7 nF to bring the resistor under 0.3 ps at fast (estimate from kT/C).

## Attempt: a 1 MOhm, 100 pF filter

We tried the filter at 1 MOhm and 100 pF, which puts its corner at 1.6 kHz at tt. The bias cell's noise, including the starving mirror and diode, and most of the resistor's kT/C now lie below 10 kHz. The bias cell was left unchanged.

The footers' gates draw no current at DC, so the filter leaves every operating point where it was, apart from leakage through Rstn. The leg switches that ground an off leg's footer gates (Nbias0_n to Nbias2_n) were 8-fin RVT devices, and while their legs were on, they leaked from vstn_quiet through the resistor. In scratch operating points (schematic, ring nodes held, coarse 7) this dropped 11 mV across 1 MOhm at tt and 125 C and 13 mV at fast and 125 C, which would have slowed the hot ring by several percent. The vco bench starts vstn_quiet at vstn's level, so its drift figure cannot show such a drop. For the attempt the grounding devices were made nmos_sram with l=40n and 2 fins, as they only hold a static gate. The drop is then:

| Corner and temperature | Coarse | Drop across Rstn (mV) |
|---|---|---|
| fast, -40 C | 7 | 0.023 |
| tt, 25 C | 7 | 0.065 |
| tt, 125 C | 7 | 0.26 |
| slow, 125 C | 0 and 7 | 0.13 and 0.26 |
| fast, 125 C | 7 | 0.25 |

The 8-fin devices dropped 0.17 to 0.26 mV across the old 20 kOhm at 125 C (the same operating points scaled to 20 kOhm), so the hot ring sees about the level it saw before.

We did not filter the PTAT mirror's gate (pptat) ahead of the starving mirror. In scratch .noise runs at fast (schematic, ring nodes held at coarse 4, fine 7, integral 32, the noise bench's weighting and its Kstn of 40.7 GHz/V), the filter of the pptat branch left the starving pair and Rstn unfiltered, and its own resistor reached vstn with a gain near one:

| vstn filter in ring_vco | RC on the starving mirror's gate | vstn bias (ps) | vstn filter (ps) |
|---|---|---|---|
| 20 kOhm, 10 pF | none | 4.94 | 2.21 |
| 20 kOhm, 100 pF | 1 MOhm, 20 pF | 1.89 | 0.72 |
| 500 kOhm, 100 pF | none | 0.41 | 0.41 |
| 1 MOhm, 100 pF | none | 0.21 | 0.30 |
| 1 MOhm, 100 pF | 1 MOhm, 20 pF | 0.26 | 0.30 |
| 2 MOhm, 50 pF | none | 0.21 | 0.42 |
| 2 MOhm, 100 pF | none | 0.11 | 0.21 |

The starving mirror's gate leaked 11 to 100 pA in the same operating points, so a MOhm resistor there would also move the starving current. Of these, 1 MOhm and 100 pF was carried on. 2 MOhm would save about 0.13 ps at fast, but it doubles both the leakage drop and the settling time.

## Result of the attempt

Runs of `signoff sim signoff/anktune.toml noise --corner NAME` on the schematic with the new filter and the SRAM grounding devices, codes from that bench's own band search:

| Figure | tt | slow | fast |
|---|---|---|---|
| Codes (coarse/fine/integral) | 4/7/41 | 7/10/23 | 3/9/25 |
| Kstn (GHz/V) | 17.4 | 5.7 | 40.7 |
| vstn bias (nV/rtHz at 1 MHz, ps) | 2.2, 0.084 | 0.66, 0.023 | 5.2, 0.212 |
| vstn filter (nV/rtHz at 1 MHz, ps) | 7.6, 0.104 | 2.6, 0.030 | 18.1, 0.300 |
| Ring's own estimate (ps) | 0.94 | 0.69 | 1.17 |
| Bench CPU (s) | 304 | 348 | 291 |

Together the two vstn sources add 0.13 ps at tt, 0.04 ps at slow and 0.37 ps at fast, a third of the ring's own jitter or less. The bench's CPU was 284, 243 and 273 s before the change, in runs on a less loaded machine.

The slow run with the filter and the 8-fin RVT grounding devices showed the leakage. From the same codes, its rest ring ran at 5.945 GHz with Kstn at 6.4 GHz/V, against 5.993 GHz and 5.7 GHz/V with the SRAM devices. The vstn jitter at tt and fast did not change with the grounding devices.

## Settling of the open filter

The bias cell starts as before. Open, vstn_quiet follows vstn with the filter's time constant, 100 us at tt, 144 us at slow and 64 us at fast with the scaled passives. From the time constant and Kstn, the ring comes within 1% of its final frequency about 0.48, 0.56 and 0.36 ms after vstn at tt, slow and fast, and within 0.1% after about 0.71, 0.89 and 0.51 ms. These times are calculated, not simulated. Without a way to shorten them, the band search would have to start about 1 ms after power-up.

## Settle switch

A transmission gate across Rstn (Nsettle_n and Nsettle_p, 12 LVT fins each, with its own 2-fin inverter) is closed while the port stn_settle is high. The logic drives it (note on the control logic). It is closed from reset through the band search and the whole calibration, and it opens 1024 reference cycles (4.1 us) after the loop starts tracking or manual mode starts, or after any later coarse change.

The gate's size was chosen from scratch operating points of the pair alone at vstn's level, at the three corners and at tt and fast at 125 C. 8 fins gave 0.73 to 1.82 kOhm and 12 fins 0.48 to 1.21 kOhm, so with 12 fins the closed filter is at least as fast as the old 20 kOhm and 10 pF at every corner. Open, with 1 mV across it, the 12-fin pair passed as much as 55 to 77 MOhm would, in parallel with the 1 MOhm resistor. Scratch transients (schematic, bias cell and ring_vco with the ring nodes held, coarse 3) gave these times for vstn_quiet to settle within 0.1 mV:

| Case | tt | slow | fast |
|---|---|---|---|
| Old filter, 136 mV step (us) | 1.50 | 2.20 | 0.94 |
| Switch closed, 136 mV step (us) | 1.09 | 1.81 | 0.60 |
| Switch closed, time constant between 1 and 0.1 mV (us) | 0.15 | 0.25 | 0.08 |
| Old filter, 100 ns supply ramp (us) | 1.85 | beyond 5 | 1.20 |
| Switch closed, 100 ns supply ramp (us) | 1.45 | 2.20 | 0.89 |

In the old filter at slow, vstn_quiet stayed 0.11 mV below vstn through the 8-fin RVT grounding devices, so it never came within 0.1 mV of vstn. At power-up the larger capacitor slows vstn itself a little (within 0.1 mV after 1.33, 1.98 and 0.83 us against 1.14, 1.59 and 0.75 us), but vstn_quiet is still there sooner than before. The first coarse count starts about 1 us after the start write and ends about 1 us later. A coarse step from 3 to 4 took 0.04 mV from vstn_quiet at tt and slow and under 1 uV at fast, and the closed filter restored it within 0.3 us.

Open, the gate sees only the drop across Rstn. In the same operating points as the leakage table above it added 0.013 to 0.020 mV to that drop, so the largest drop is 0.27 mV, at slow and 125 C with coarse 7 (0.26 mV without the gate). Closed, the drop falls below 1 uV. When the switch opens, vstn_quiet therefore moves by at most 0.27 mV over the open time constant, 1.3 to 1.6 MHz at the three corners, and the loop tracks it like a slow drift. The gate's own noise, open, is counted in the vstn filter line.

## Benches

Every deck drives stn_settle as the logic would. The band search of the ring runs (ring.find_codes, used by the noise, pump and loop benches) closes the switch. The vco bench's runs and the noise bench's ring cells stand for tracking and leave it open, so the .noise decks read the filtered noise. Every ring run starts vstn_quiet at vstn's level, so both states give the same start.

The loop deck runs the logic in manual mode from reset, which keeps the switch closed for 1024 cycles, longer than the whole run. Its fixed-code decks close it too. This also keeps the deck's 100 MOhm shunts from pulling vstn_quiet down through Rstn, by an estimated 4 mV or more with the switch open, since vstn_quiet's own shunt alone draws 4.3 nA.

The other benches put 10 GOhm from every node to ground (rshunt). With the switch open these pull vstn_quiet down by 0.2 to 1.1 mV in a scratch operating point, with the most at coarse 7, about 9 to 23 MHz through Kstn at fast. The noise bench's decks start from their operating points and include this shift. The vco bench's ring runs start vstn_quiet at vstn's level and last far less than the time constant, so they do not see it.

The ring runs are a few nanoseconds long, and the old 10 pF node lost 0.85 mV on average in a fast-corner run as the ring started (noise_find_1, codes 7/8/32, probed in a copy of the deck), against 0.19 mV on 100 pF. The ring at fixed codes therefore runs 0.1 to 0.5% faster in these runs than with the old filter, with the most at the higher coarse codes. At tt the band centres of 4/7 and 4/8 moved from 0.92% above and 1.07% below 6.0 GHz to 1.03% above and 0.96% below, so the vco bench now picks 4/8 for 6.0 GHz.

## Decision

ring_vco now has the 1 MOhm, 100 pF filter with the settle switch and the SRAM grounding devices, and the logic drives the switch. The figures below are from runs of the schematic at commit d9afe8a (`signoff sim signoff/anktune.toml BENCH --corner NAME`, one folder a bench), against the same runs of commit 010a250 before the change. The jitter figures are estimates of the model bench's budget, over 10 kHz to 100 MHz at 6.0 GHz in the closed loop.

| Model bench, jitter (ps) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| Total (jitter_ps) | 3.75 | 1.74 | 1.80 | 1.50 | 7.69 | 1.90 |
| vstn bias | 3.02 | 0.021 | 0.88 | 0.005 | 6.75 | 0.055 |
| vstn filter | 1.37 | 0.047 | 0.47 | 0.013 | 3.12 | 0.129 |
| Ring | 1.34 | 1.35 | 1.00 | 1.01 | 1.57 | 1.55 |
| Sigma-delta | 0.81 | 0.78 | 0.77 | 0.77 | 0.79 | 0.80 |
| Charge pump | 0.60 | 0.59 | 0.64 | 0.64 | 0.55 | 0.50 |

The two vstn lines now add at most 0.14 ps, a tenth of the ring's own or less, and the jitter row is met at all three corners. The noise bench's estimates (free-running ring after a first-order 9 MHz high-pass) fell from 2.42 and 1.00 ps to 0.087 and 0.109 ps at tt, from 0.78 and 0.34 ps to 0.024 and 0.031 ps at slow, and from 5.10 and 2.27 ps to 0.221 and 0.313 ps at fast, with the ring's own estimate unchanged (0.98, 0.69 and 1.22 ps).

The other rows of the model bench moved as follows:

| Model bench | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| Bandwidth, every ratio (MHz) | 9.74 to 9.90 | 9.49 to 9.83 | 9.57 to 9.88 | 9.52 to 9.89 | 9.40 to 10.84 | 10.02 to 10.30 |
| Peaking (dB) | 0.19 | 0.38 | 0.40 | 0.47 | 0.08 | 0.29 |
| Cold start (us) | 27.86 | 27.99 | 27.73 | 27.73 | 28.11 | 28.12 |
| Ramp error between steps (ps) | 6.25 | 6.17 | 6.80 | 6.80 | 5.61 | 5.47 |
| Ramp error at a band step (ps) | 17.6 | 14.6 | 29.1 (missed) | 29.6 (missed) | no step | no step |

The peaking rose because the budget now writes a smaller BBPD jitter into the logic's jitter register (codes 65, 32 and 123 became 29, 27 and 32 at tt, slow and fast), so the jitter rule allows a larger integral gain. At tt the vco bench now picks band 4/8 for 6.0 GHz, and at fast Kvco_p through the divider fell from 600 to 566 MHz/V in the same band. In a copy of that step deck, the old 10 pF node rose by 0.07 mV in the 20 ns after the vprop step, which added about 3 MHz to the 59.5 MHz step read, while the 100 pF node stayed within 1 uV.

The vco bench at tt moved only through the band that it picks for 6.0 GHz. Its coverage, overlap and drift margin changed by less than 0.3% of their values (overlap 61.47 to 61.40%, margin 17.94 to 17.77%). The figures taken in the 6.0 GHz band changed with it: Kvco 477.6 to 459.9 MHz/V, Kvco through the divider 494.1 to 466.2 MHz/V, the integral unit 4.85 to 4.66 MHz, the fine step 2.06 to 2.00%, the duty error 0.57 to 0.77% and the carry spread 0.380 to 0.411 codes (limit 0.5). The worst drift rose from 3.73 to 3.84% in the same band 5/9.

The transistor loop (`signoff sim signoff/anktune.toml loop --corner tt,fast`, logic co-simulated, switch closed as the logic holds it) locked at both corners:

| Loop bench | tt | fast |
|---|---|---|
| Phase error, last ten cycles (ps) | 4.97 | 4.07 |
| Starting phase error (ps) | 51.0 | 50.8 |
| Count errors | 0 | 0 |
| Power (mW) | 1.07 | 1.32 |
| Model against transistors (%) | 9.9 | 11.4 |
| Transistors in the deck | 399 | 399 |
| CPU (min) | 17.2 | 23.7 |

The logic bench (`tb/build.sh logic`) gave failures = 0, cal_fail_cases = 3 and trim_error_pct = 3.839, and the reset test unknown_outputs = 0. The slow corner of the loop bench was not run, and the model bench's fast operating points needed the starting levels described in the note on the gains deck behind the 1 MOhm filter.

The model takes vstn as settled. The switch is closed whenever the search moves codes, and after it opens only the leakage across Rstn is left to settle.
