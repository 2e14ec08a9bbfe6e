# VCO: flattening the split varactor

The proportional varactor on every ring node is a PMOS pair, 80 fins of pmos_rvt and 80 of pmos_lvt, with the gates on vtune (half of vprop through the divider in ring_vco) and source, drain and well on the node. The stretch row varactor_slope asks for the peak slope of its averaged capacitance C_av over the tuning range to be at most 0.6 of that of an all-RVT varactor of equal fins. C_av is the charge taken over a 0 to vdd swing of the node divided by vdd, at 21 tuning voltages from 0.075 to 0.275 V. On main the ratio is 1.01 at every corner.

This note records what the curves look like at the ring's swing, why a split cannot lower the ratio there, and three attempts. None of them is kept, so spice/ is as it was.

## The curves at the ring's swing

![C_av, its slope and the small-signal C(V)](../plots/varactor_tt.png)

The plot comes from the vco bench at tt on commit ed87c92 (`signoff sim signoff/anktune.toml vco --corner tt --out build/var_tt`, schematic), drawn by `python3 -m bench.plot_varactor tt --folder build/var_tt/spec/vco/tt` from the varactor.csv that the bench writes into its run folder.

Both C_av curves are nearly straight lines over the whole tuning range, and their slopes differ by about 1%. The small-signal C(V) on the right shows the transition that the row was written for. It is about 0.15 V wide, and the LVT half moves it only about 25 mV.

The reason is the swing. Ramping the node from 0 to vdd averages C(V) over the whole swing, so the slope of C_av against the gate voltage is the capacitance at the top of the swing less the capacitance at the bottom, divided by vdd. At tt the top of the swing is 0.425 to 0.625 V above the gate, where both flavours are inverted, and the bottom is in depletion. A flavour's threshold only moves its transition within the swing, and while the transition stays inside, the slope does not change. Each flavour therefore gives a straight ramp about 0.7 V wide, and two thresholds 25 mV apart (or 75 mV with SLVT) cannot tile two such ramps across a 0.2 V range.

The metric has a floor as well. The largest of the 20 slopes is at least their mean, which is the change of C_av over the range divided by 0.2 V. The all-RVT reference's largest slope is 1.089 times its mean at tt. The ratio is therefore at least the split's change of C_av over the range, divided by the reference's, divided by 1.089. To reach 0.6, the split must move at most 65% as much capacitance per fin as an all-RVT device at full swing. Main's largest slope is already only 1.075 times its mean, so the row can only be met by tuning less per fin, and never by a flatter curve.

## Attempt 1: SLVT for the low-threshold half

The idea was to widen the threshold split from about 25 mV (LVT) to about 75 mV (SLVT), so that the two transitions separate.

The change was pmos_slvt for pmos_lvt in varactor_split, 80 fins each, with nothing else changed.

It failed, as the analysis predicts. Both transitions still lie inside the swing. The slope ratio rose a little, from 1.014 to 1.026. The small-signal ratio (cv_slope_ratio) fell from 0.88 to 0.71, which shows that the wider split does act on a small swing. The Kvco ratio improved at every corner, which may be worth keeping apart from this row:

| Vco bench, schematic | tt | slow | fast |
|---|---|---|---|
| slope_ratio, main | 1.014 | 1.014 | 1.013 |
| slope_ratio, SLVT | 1.026 | 1.024 | 1.022 |
| kvco_ratio, main | 1.276 | 1.173 | 1.253 |
| kvco_ratio, SLVT | 1.179 | 1.136 | 1.188 |
| kvco_mhz_per_v, main | 477.6 | 431.0 | 575.4 |
| kvco_mhz_per_v, SLVT | 486.7 | 433.3 | 591.2 |
| drift_margin_pct, main | 17.9 | 16.3 | 19.0 |
| drift_margin_pct, SLVT | 18.5 | 16.2 | 18.2 |

Main's runs are those of commit ed87c92 with `--corner slow --out build/var_slow` and `--corner fast --out build/var_fast`, and the SLVT runs use the same commands on a copy with the change (a1_slow, a1_fast). The range, overlap and carry rows hold at both corners with SLVT (f_low 2.14 and 3.07 GHz, f_high 7.56 and 11.10 GHz, overlap 61.8 and 61.4%, carry spread 0.21 and 0.28 codes at slow and fast).

## Attempt 2: a capacitively divided swing

The idea was to make the varactor see only part of the swing, so that its C_av transition becomes narrower than the threshold split.

The change was a series capacitor between the node and a shared channel node, which carries the source, drain and well of both devices. The channel node is biased to the node's average through 10 MOhm. The values were 20 fF (scaled with cap_scale), 200 fins of pmos_rvt and 200 of pmos_slvt. A scratch sweep of fins and capacitor chose them to give about the same change of C_av over the range as main. The channel then swings about 0.6 of the node's swing.

Two bench changes came with this attempt and were not kept. First, the averaged-capacitance deck holds the node at vdd/2 for its operating point and drops it to 0 before the ramp, so that the channel starts where the ring keeps it. Second, the ring decks start each channel from the value that the ramp gives at that node's starting voltage (0.113, 0.539 and 0.35 V for p1, p2 and p3). The first run started all three channels at vdd/2. That leaves two of them about 0.2 V from their average for the whole run, because the bias time constant is about 300 ns, and it gave 263 MHz/V. That run is not used.

The row was met at tt (0.503), but the design is worse in every way that the row exists to protect:

- The C_av curve is less straight. Its largest slope is 1.25 times the mean, against 1.075.
- The Kvco ratio rose from 1.28 to 2.15, close to the 2.5 limit.
- Static Kvco fell from 478 to 312 MHz/V, although C_av changes by as much as on main.
- The loop's Kvco (vprop stepped and read 20 ns later) fell to 193 MHz/V. The channel follows the gate through the device's own capacitance. In a scratch deck a 50 mV gate step dragged the channel 36% of the way after 20 ns, and the bias resistor takes about 300 ns to pull it back, so the proportional path loses gain inside the loop band. The step deck also drifted by about -0.3 MHz/ns before its step, against none on main, which adds a smaller error of its own.

Against the same arrangement with every device RVT, the split's peak slope is 1.14 times higher. The transitions did not separate, and the ratio fell only because 400 fins now tune less capacitance than 400 fins at full swing.

## Attempt 3: divided swing with a bias point for each flavour

The idea was to put each flavour on its own channel node and bias the SLVT channel higher, so that the two narrowed transitions tile the range.

Each flavour had its own 8 fF series capacitor and its own channel node, with 160 fins each, so the fin count stayed at main's. The RVT channel is biased to the node's average through 10 MOhm. The SLVT channel also has 23.3 MOhm to vdd, which lifts its average by 0.3 of the way to vdd, to about 0.455 V at tt. varactor_split gained a vdd port, and the same two bench changes as in attempt 2 came with it. The channels start at 0.109, 0.555 and 0.35 V (RVT) and 0.257, 0.616 and 0.455 V (SLVT).

The row was met at tt (0.458), and the C_av curve is nearly as straight as main's (largest slope 1.107 times the mean). Against the same arrangement all RVT, the peak slope is 0.90, so the lift did spread the transitions a little. The ratio is still met mainly through the divided swing's lower tuning per fin, and the ring pays for it:

- Static Kvco fell to 269 MHz/V and the Kvco ratio rose to 1.70.
- The loop's Kvco fell to 59 MHz/V. In the scratch deck the channels followed a gate step by 27% (RVT) and 44% (SLVT) after 20 ns. The step deck also drifted by about -0.9 MHz/ns before its step, against none on main, so the channels had not settled from their start values. Part of the fall comes from that drift, and the two parts were not separated.

## Figures

Vco bench at tt, schematic. Main is commit ed87c92 with `signoff sim signoff/anktune.toml vco --corner tt --out build/var_tt`. Each attempt ran the same command on a copy of that commit with its change applied (out folders a1_tt, a2_tt, a3_tt). Only attempt 1 also ran at slow and fast.

| Figure | Main | 1 SLVT | 2 divided | 3 divided, two biases | Row |
|---|---|---|---|---|---|
| slope_ratio | 1.014 | 1.026 | 0.503 | 0.458 | at most 0.6 (stretch) |
| cv_slope_ratio | 0.879 | 0.709 | 0.136 | 0.156 | |
| kvco_ratio | 1.276 | 1.179 | 2.152 | 1.704 | at most 2.5 |
| kvco_mhz_per_v | 477.6 | 486.7 | 311.9 | 269.2 | |
| kvco_loop_mhz_per_v | 494.1 | 503.2 | 193.2 | 58.5 | |
| f_low_ghz | 2.727 | 2.715 | 2.682 | 2.722 | at most 5.0 |
| f_high_ghz | 9.682 | 9.626 | 9.440 | 9.632 | at least 6.5 |
| overlap_pct | 61.47 | 61.47 | 61.25 | 61.45 | at least 30 |
| carry_spread_codes | 0.380 | 0.412 | 0.334 | 0.361 | at most 0.5 |
| drift_margin_pct | 17.9 | 18.5 | 18.0 | 18.6 | at least 0 |
| cav_split_ff (at vcm) | 5.64 | 5.93 | 7.85 | 6.80 | |
| ring_power_mw | 0.589 | 0.589 | 0.588 | 0.588 | |

The shape figures below come from scratch decks that repeat the bench's averaged-capacitance deck (the same ramp and the same 21 tuning voltages, with the precharge for attempts 2 and 3). They give the bench's slope_ratio and cav_split_ff to three figures in every case. The range is the tuning terminal's, 0.075 to 0.275 V.

| At tt, schematic | Main | 1 | 2 | 3 |
|---|---|---|---|---|
| Change of C_av over the range, split (fF) | 1.81 | 1.85 | 1.93 | 1.59 |
| The same for the all-RVT reference of equal fins (fF) | 1.76 | 1.76 | 4.41 | 3.53 |
| Largest slope over mean slope, split | 1.075 | 1.066 | 1.254 | 1.107 |
| Largest slope over smallest slope, split | 1.20 | 1.17 | 1.71 | 1.31 |
| Peak slope against the same arrangement all RVT | 1.014 | 1.026 | 1.144 | 0.903 |

## Where this leaves the row

The split varactor does what the row wants on a small swing, but the ring drives it rail to rail, and that swing already makes C_av straight. A ratio of 0.6 against an all-RVT varactor at full swing needs at least a third less tuning per fin. Every arrangement that reached it here did so through a divided swing. That made the curve no straighter, cost Kvco and its evenness, and cut the loop's gain through the channel bias. The row stays missed at 1.01, which is main's figure at every corner.

A smaller bias resistor (about 100 to 200 kOhm, still far above the series capacitor's 1.3 kOhm at 6 GHz) would shorten the channel's recovery to a few nanoseconds and restore the loop's gain. It would not change the per-fin argument, and the 1 ns ramp of the bench would then read the resistor's charge as capacitance, so it was not tried.
