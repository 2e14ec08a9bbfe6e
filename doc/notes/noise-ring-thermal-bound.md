# Noise: the ring's estimate at slow lies past its thermal bound

The noise bench estimates the ring's phase noise from its ISF, read with charge kicks, and the device noise at 12 frozen bias points of the cycle. A ring of CMOS inverters with long-channel devices cannot do better than L(df) = 7.33 kT/P (f0/df)^2, with gamma at 2/3 (Abidi, "Phase noise and jitter in CMOS ring oscillators", section on the minimum phase noise). In terms of the figure of merit

FoM = -L(df) + 20 log10(f0/df) - 10 log10(P / 1 mW)

that bound is 165.2 dB at 25 C, 163.9 dB at 125 C and 166.3 dB at -40 C. The noise bench now prints the ring's FoM at 1 MHz with the ring's own power in the same run (ring_fom_1mhz_db), beside the bound at the corner's temperature (ring_fom_bound_db). The budget prints the same pair from the model bench's block figures, and the ring's line and the total jitter with the ring's phase noise scaled to the bound.

## Figure of merit at each corner

Noise bench at commit 59a65f3, schematic, `ANKTUNE_WORKERS=1 signoff sim signoff/anktune.toml noise --corner CORNER -j 1 --out build/noise_CORNER`. L(1 MHz) is scaled to 6.0 GHz, and the power is the ring's own supply at the run's codes.

| Figure | tt | slow | fast |
|---|---|---|---|
| Codes (coarse/fine/integral) | 4/7/44 | 7/10/27 | 3/8/36 |
| f0 (GHz) | 5.998 | 5.997 | 5.996 |
| L(1 MHz) at 6.0 GHz (dBc/Hz) | -83.66 | -86.60 | -81.79 |
| Ring power (mW) | 0.588 | 0.511 | 0.740 |
| FoM at 1 MHz (dB) | 161.53 | 165.07 | 158.67 |
| Bound at the corner's temperature (dB) | 165.20 | 163.95 | 166.27 |
| FoM less the bound (dB) | -3.68 | +1.13 | -7.61 |

At slow the estimate lies 1.1 dB past the bound. The review's 165.5 dB took 0.47 mW from the vco bench at older codes. This run's ring draws 0.511 mW.

## Device noise against 4kT gamma gm

The device noise bench (bench/device_noise.py with the plain deck bench/device_noise.sp) holds one ring stage in the middle of an edge. Its output is held at mid-rail, its input at the rail that turns the edge's devices fully on, vstn at the bias cell's level, and the band's coarse legs are on. A copy of one device stands alone with each terminal held at its original's level, and .noise reads its drain current noise across a noiseless 1 mOhm sense resistor. The bench fails unless the copy's gm and current agree with the original's within 0.1%. S_id is the white part of a fit of white plus flicker noise from 10 kHz to 1 GHz, and gamma is S_id / (4kT gm).

Runs at commit 594aab5, schematic, `ANKTUNE_WORKERS=1 signoff sim signoff/anktune.toml device_noise --corner CORNER -j 1 --out build/devnoise_CORNER`:

| Corner | Device | Id (uA) | Vgs, Vds (mV) | gm, gds (mS) | S_id (pA^2/Hz) | 4kT (2/3) gm (pA^2/Hz) | Ratio | gamma |
|---|---|---|---|---|---|---|---|---|
| slow, 125 C | footer (nfoot) | 432 | 459, 95 | 2.72, 2.88 | 116.8 | 39.9 | 2.93 | 1.95 |
| slow, 125 C | inverter NMOS (nbase_n) | 432 | 570, 238 | 2.04, 0.63 | 56.3 | 29.9 | 1.88 | 1.25 |
| slow, 125 C | inverter PMOS (nbase_p) | 573 | -665, -333 | 1.83, 0.66 | 49.6 | 26.8 | 1.85 | 1.23 |
| tt, 25 C | footer | 541 | 436, 141 | 5.66, 1.13 | 97.9 | 62.2 | 1.57 | 1.05 |
| tt, 25 C | inverter NMOS | 541 | 559, 209 | 2.89, 0.91 | 61.5 | 31.7 | 1.94 | 1.29 |
| tt, 25 C | inverter PMOS | 981 | -700, -350 | 3.12, 0.97 | 66.8 | 34.2 | 1.95 | 1.30 |
| fast, -40 C | footer | 598 | 421, 203 | 8.65, 0.42 | 93.9 | 74.3 | 1.26 | 0.84 |
| fast, -40 C | inverter NMOS | 598 | 532, 164 | 3.74, 1.46 | 66.3 | 32.1 | 2.07 | 1.38 |
| fast, -40 C | inverter PMOS | 1702 | -735, -368 | 4.83, 1.64 | 91.5 | 41.5 | 2.21 | 1.47 |

At slow the footer sits in triode (95 mV across it, gds above gm), so its noise against gm says little. Against 4kT gds it is still 1.85 times that, where a long-channel device in triode gives 1.

The noise bench at commit 35f4350 weighs each device's noise at 1 GHz by the ISF squared over every node and frozen phase, with the three stages' copies of a device added (`ANKTUNE_WORKERS=1 signoff sim signoff/anktune.toml noise --corner CORNER -j 1 --out build/shares_CORNER`, schematic, with the same FoM as above). The largest shares of the ring's white noise are:

| Corner (coarse code) | Largest shares |
|---|---|
| slow (7) | nbase_p 19.7%, nleg2_p 10.2%, nbias2_p 10.0%, nleg2_n 9.2%, nbase_n 8.4%, nleg2_ns 7.1% |
| tt (4) | nbias2_p 62.5%, nleg2_ns 9.0%, nbase_p 8.3%, nfoot 8.3%, nleg2_p 4.4%, nleg2_n 3.2% |
| fast (3) | nbias1_p 57.5%, nbias0_p 14.5%, nfoot 11.3%, nleg1_ns 6.2%, nbase_p 3.9%, nleg0_ns 3.1% |

At slow the base inverter's PMOS has the largest share, and it shows a gamma of 1.23, nearly twice the long-channel 2/3. At tt and fast the largest share comes from the bias switches of ring_vco (nbias0_p to nbias2_p), which pass vstn_quiet to the footers of the legs that are on. Their channel noise reaches the leg footers' gates, whose node carries no capacitor beyond the gates, the grounding devices' drains and its wire load. The device noise bench does not cover these switches, and no change to them was tried.

## Which holds

The three devices measured, among them the PMOS with the largest share at slow, all show more channel noise than a long-channel device, with gamma from 0.84 to 1.95. The device noise model therefore does not make the ring look better than the bound, and with the devices' own gamma the bound would be tighter still. The ring's estimate at slow is optimistic by at least 1.1 dB. At tt and fast the estimate stays short of the long-channel bound, by 3.7 and 7.6 dB.

We have not found the cause. The ISF's linearity between the two kick sizes is 0.9% at slow, so the kicks read the ISF consistently. One candidate, not yet tested, is the sampling: the product of the ISF and the device noise is taken at 12 frozen phases, and a device's noise is large only while it carries an edge.

## Jitter with the ring at its bound

Model bench at commit 594aab5, schematic, `ANKTUNE_WORKERS=1 signoff sim signoff/anktune.toml model --corner slow -j 1 --out build/model_slow` (12.6 CPU minutes). The budget scales the ring's whole line, its flicker part included, by the factor that brings its L(1 MHz) to the bound.

| Figure | As estimated | Ring at its bound |
|---|---|---|
| Ring's FoM at 1 MHz (dB) | 165.08 | 163.95 |
| Ring's line (ps) | 1.02 | 1.17 |
| Total jitter, 10 kHz to 100 MHz at 6.0 GHz (ps) | 1.29 | 1.41 |

The jitter row's 3.0 ps and its 2.5 ps stretch hold either way. The review's 1.21 and 1.75 ps came from the older total of 1.62 ps.

The model bench now caps its child processes at ANKTUNE_WORKERS when that is set, because its threads ran three or more ngspice runs at once whatever it said. Unset, nothing changes.
