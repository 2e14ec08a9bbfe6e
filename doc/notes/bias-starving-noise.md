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

## Settling

The bias cell starts as before. vstn_quiet follows vstn with the filter's time constant, 100 us at tt, 144 us at slow and 64 us at fast with the scaled passives. From the time constant and Kstn, the ring comes within 1% of its final frequency about 0.48, 0.56 and 0.36 ms after vstn at tt, slow and fast, and within 0.1% after about 0.71, 0.89 and 0.51 ms. These times are calculated, not simulated. A scratch transient of the power-up with the ring nodes held lost its time step on the core's ngate at 28 ns with a 100 ns step limit, and we did not repeat it with a finer step. The band search would therefore have to start about 1 ms after power-up.

The ring runs of the vco bench and of the noise bench's band search start vstn_quiet at vstn's level, and the noise bench's other decks start from their operating points, so the long time constant slows neither bench.

A coarse code change charges the new leg's footer gates from Cstn, and the dip would recover with the filter's time constant instead of within a microsecond. We have not measured its size. A scratch transient at fast that switched coarse 4 to 5 with the ring nodes held lost its time step on vstn at the code edge.

## Benches

The benches put 10 GOhm from every node to ground (rshunt). Through Rstn these pull vstn_quiet down by about 0.23 mV at fast in an operating point (scratch, coarse 4, 0.25 mV with the leakage), about 10 MHz through Kstn. The noise bench's decks start from their operating points and include this shift. The vco bench's ring runs start vstn_quiet at vstn's level and last far less than the time constant, so they do not see it.

## Decision

The released ring_vco keeps 20 kOhm and 10 pF with the 8-fin RVT grounding devices, and the vstn noise stands on the pending list with the figures of the first table. The 1 MOhm filter cuts vstn's jitter to a third of the ring's own, but it moves the bias cell's settling from about 1 us to 0.5 to 0.9 ms, against the 1 us that the cold start gives bias and dividers, and every coarse step of the band search would recover over 64 to 144 us. The transistor loop's lock at tt, slow and fast was run with the 20 kOhm filter only.

The remedy we intend is the large filter with a start-up switch across Rstn, closed by the logic through reset and for a few microseconds after every coarse-code change, so that the band search sees a settled ring. It needs a logic output and a port of ring_vco, and the loop deck must be run again with it.
