# anktune datasheet

anktune multiplies a 250 MHz reference by N = 2M (M = 10 to 13) to clock a half-rate transmitter at 5.0, 5.5, 6.0 or 6.5 GHz. It is a hybrid loop. A tri-state PFD and a trimmed charge pump hold the phase through a resistor and C2 on vprop, which tunes the split varactors of the ring. A bang-bang detector drives a digital accumulator, whose integer part switches a 64-unit varactor bank and whose fraction is dithered by a first-order sigma-delta clocked by the ring divided by 4. When the accumulator leaves its range the fine band steps and the accumulator is preloaded by the stored band step in the same cycle.

All block and loop figures below come from simulations of the schematic netlists in ngspice, on the kit's predictive models, and the model figures from the loop model with parameters from such simulations. Nothing is drawn on this kit, so every local net carries an estimated 0.15 fF of wire load instead of extracted parasitics.

## Operating conditions

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 0.70 V | 25 C | nominal |
| slow | slow | 0.665 V | 125 C | +20% |
| fast | fast | 0.735 V | -40 C | -20% |

## Analog top (spice/anktune.sp)

| Port | Dir | Meaning |
|---|---|---|
| vdd, vss | supply | 0.7 V +-5% |
| ref_in | in | 250 MHz reference from the pad buffer |
| clk_out | out | 5.0 to 6.5 GHz, 50 fF load |
| ref_clk, fdiv | out | buffered reference and divided clock, to the logic |
| dither_clk | out | the ring divided by 4, the sigma-delta's clock, to the logic |
| bb_late | out | 1 when the divided clock lags the reference |
| coarse[2:0], fine[3:0], integ[63:0] | in | leg, fine bank and integral bank codes, active high |
| icp[3:0], pump_en, pump_cal | in | pump trim, enable, calibration current (one DAC fin) |
| ratio[1:0], div_rst | in | M - 10, divider reset |
| pfd_rst | in | holds the PFD's flip-flops idle |
| stn_settle | in | closes the settle switch across the ring's vstn filter resistor |

## Blocks

| Block | Transistors | Notes |
|---|---|---|
| ring_vco (ring_stage, var_unit, varactor_split) | 139 | three stages, legs 1, 2, 4, every pull-down through its own footer on the starving bias; fine bank 64 to 512 fins a node; 64 integral units of 8 fins, unit k on node k mod 3; split varactors (80 RVT and 80 LVT fins) tuned from about half of vprop; every device four times the first loop's |
| out_buffer | 8 | four inverters, non-inverting |
| div2 | 18 | TSPC toggle stage with its tap buffer; a second cell on the first one's output clocks the sigma-delta |
| divmod | 90 | TSPC Johnson counter, fdiv high for M/2 clocks |
| pfd | 32 | dynamic flip-flops with keepers, NAND reset, clear input |
| charge_pump | 37 | binary DAC of 6 + code units, R = 34 kOhm, C2 = 100 fF |
| bbpd | 21 | StrongARM latch and NAND SR latch |
| bias | 22 | PTAT core for the ring's starving bias, threshold-difference reference, vcm shunt regulator, start-up |
| reference buffer | 12 | kit inverters INVx2 and INVx4 |
| whole loop deck | 413 | loop bench at tt, commit 32df4a0 |

## Passives

The netlists hold ideal resistors and capacitors with a spread of 20% either way over the corners, because ASAP7 has no resistor or capacitor device. The table gives the device that each would be in silicon, an estimate of its area and the leakage that its node tolerates at 125 C. Areas are for the nominal value, without guard rings or spacing to other blocks.

| Element | Cell | Value | Node | Device in silicon | Area (um2) | Leakage tolerated |
|---|---|---|---|---|---|---|
| Cstn | ring_vco | 100 pF | vstn_quiet to vss | metal fingers | 50,000 | 0.75 nA |
| Rstn | ring_vco | 1 MOhm | vstn to vstn_quiet | pmos_rvt in triode, gate at vss, at most 130 fins | 2 | 0.75 nA |
| Rtop, Rbottom | ring_vco | 10 MOhm each | vprop to vtune, vtune to vss | stacked nmos_rvt in triode, about 1,300 fins each | 10 each | 1 nA at vtune for all four |
| Ctop, Cbottom | ring_vco | 160 fF, 141 fF | vprop to vtune, vtune to vss | metal fingers | 80, 71 | as above |
| Rprop (R) | charge_pump | 34 kOhm | vprop to vcm | M2 line, 740 um | 27 | 20 nA at vprop |
| C2 | charge_pump | 100 fF | vprop to vss | metal fingers | 50 | 20 nA at vprop |
| Cnbias | charge_pump | 1 pF | nbias to vss | nmos capacitor | 100 | 100 nA |
| Cpbias | charge_pump | 100 fF | pbias to vdd | pmos capacitor | 10 | 300 nA |
| Cdump | charge_pump | 50 fF | dump to vss | nmos capacitor | 5 | 300 nA |
| Rref | bias | 6.4 kOhm | source to vss | M2 line, 140 um | 5 | 200 nA |
| Rcm | bias | 17.9 kOhm | vref to vss | M2 line, 390 um | 14 | 200 nA |
| Rptat | bias | 14 kOhm | sptat to vss | M2 line, 300 um | 11 | 67 nA |
| Rptat_start | bias | 2 MOhm | vdd to nptat | pmos_rvt in triode, about 260 fins | 2 | 100 nA |
| Cref | bias | 200 fF | vref to vss | nmos capacitor | 20 | 200 nA |
| Cvcm | bias | 1 pF | vcm to vss | nmos capacitor | 100 | 400 nA |
| Cngate, Cnptat | bias | 50 fF each | to vss | nmos capacitor | 5 each | 200 nA, 67 nA |
| Cpgate, Cpptat | bias | 50 fF each | to vdd | pmos capacitor | 5 each | 200 nA, 67 nA |

The areas rest on these figures:

- Metal fingers at 2 fF/um2. The flow's RC table gives 0.15 to 0.19 fF/um for a minimum wire on M2 to M5 at 36 to 48 nm pitch, about 4 to 5 fF/um2 a layer if all of it lay between fingers of opposite plates. We take 2 fF/um2 to allow for the plates' own capacitance to ground and for the lower layers left to routing.
- MOS capacitors at 10 fF/um2. A fin of nmos_rvt with l=40n gives 0.062 fF at 0.35 V of gate and 0.107 fF at 0.7 V (bench/passive_devices.sp at tt), in about 0.006 um2 with its share of contacts and diffusion breaks.
- Lines of M2 at its minimum width, 46 Ohm/um in the flow's RC table, at 36 nm pitch. Rref, Rcm and Rptat are of the same kind as R, so that Icp x R holds over the spread. Note that a copper line rises by about 0.3% a kelvin, which the corners' fixed spread does not model. Rptat would then rise by about half from -40 to 125 C and flatten the PTAT current's rise with temperature, so it may need a device of smaller coefficient.
- MOS resistors of nmos_rvt or pmos_rvt with l=40n at 7.6 kOhm a fin at tt and 11.7 kOhm at slow (gate at the rail, 10 mV across, bench/passive_devices.sp), again at 0.006 um2 a fin. The stacks of the divider need their gates biased from a replica of their channel, so that the top and bottom stacks stay equal over vtune's range.

bench/passive_devices.sp was run by hand with ngspice at commit 2907a72, in folders holding the tt corner's header of the pump bench's run and a slow header written the same way (SS models, 125 C, 0.665 V).

### Leakage

A current into vtune moves it through the divider's 5 MOhm, and the ring moves with it at twice Kvco_p, because vtune is half of vprop. At tt 1 nA gives 5 mV and about 4.8 MHz, one integral unit (4.83 MHz). The integral path absorbs a steady leakage, but one that grows with temperature adds to the drift at fixed codes, so we allow one integral unit at 125 C for every passive on a node of the ring together. That is 1 nA at vtune. At vstn_quiet the leakage crosses Rstn, and the ring moves at its gain to vstn: 3.6 integral units a nanoampere at tt, 1.3 at slow and 7.1 at fast (17.3, 5.7 and 40.7 GHz/V through 1.0, 1.2 and 0.8 MOhm). One unit at 125 C is 0.75 nA. On vprop the pump supplies a leakage in lock, which costs a PFD-pump balance of I/Icp of the 4 ns period (0.05 ps a nanoampere at tt), so 20 nA costs 1 ps. The other nodes are held by currents of microamperes, and their tolerance is 1% of the current that sets the node (20 uA in the threshold-difference core and vref, 6.7 uA in the PTAT core, 40 uA in the vcm shunt, and the pump's sources and DAC).

This rules out a MOS capacitor for Cstn. The kit's gate leakage at 0.35 V is 0.35 nA a picofarad at tt and 1.2 nA at slow (bench/passive_devices.sp), so 100 pF would take about 116 nA at 125 C, 139 mV across Rstn. As metal fingers it takes about 50,000 um2. The divider's MOS stacks are close to their node's limit: at the gate leakage of 0.7 V across the oxide (0.9 pA a fin at tt, 1.5 pA at slow) a 1,300-fin stack would put up to 2 nA into vtune at 125 C, so their gates should sit within about 0.35 V of their channel, where the leakage is 20 to 60 times smaller.

## Block figures

Schematic, from the benches named. The vco and pump figures are from the signoff run of commit d67a4eb in a clean clone, and the noise figures from `signoff sim` of the noise bench at commit 2bc337e (estimates, free-running ring at 6.0 GHz through Kvco after a first-order 9 MHz high-pass).

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| Kvco at vcm, static / through the divider (MHz/V, codes coarse/fine) | 478 / 494 (4/7) | 429 / 450 (6/5) | 579 / 592 (3/9) | vco |
| Fine step at the 6.0 GHz band (%) | 1.79 | 2.17 | 1.95 | vco |
| Integral unit at the 6.0 GHz band (MHz) | 4.83 | 5.16 | 4.60 | vco |
| Ring power at 6.0 GHz (mW) | 0.60 | 0.47 | 0.76 | vco |
| Ring phase noise at 1 MHz (dBc/Hz) | -84.1 | -86.7 | -82.3 | noise |
| Ring jitter after the high-pass (ps) | 0.93 | 0.69 | 1.16 | noise |
| Ring gain to the starving bias vstn (GHz/V) | 17.3 | 5.7 | 40.7 | noise |
| Pump current at the loop's trim code 8 (uA) | 75.9 | 61.0 | 97.4 | pump |
| Up/down mismatch at code 8 (%) | 1.78 | 5.17 | 2.01 | pump |
| Trim span, largest step (%) | 3.27:1, 15.8 | 3.08:1, 13.7 | 3.32:1, 15.9 | pump |
| Calibration current, vprop step, integral codes | 2.39 uA, 81 mV, 8.1 | 1.95 uA, 80 mV, 6.8 | 3.05 uA, 83 mV, 9.4 | pump |
| Pump restart after pump_en, to 90% (ns) | 25.0 | 30.8 | 19.3 | pump |
| vcm (V) | 0.351 | 0.345 | 0.355 | pump |
| PFD reset pulse (ps) | 37.1 | 55.2 | 26.0 | pump |
| BBPD balance / PFD-pump balance (ps) | 2.79 / -8.47 | 3.44 / -9.67 | 2.01 / -7.44 | pump |
| BBPD offset, 3 x rms of 8 seeds from the nominal balance (ps) | 1.61 | 2.10 | 1.27 | pump |

The pump current scales with 1/res_scale, so Icp x R, and with it the proportional gain, is the same at every corner. The BBPD offset misses its 1 ps budget, and the up/down mismatch misses 5% at slow by 0.17%. Both stand on the pending list.

The split varactor's averaged capacitance and its slope at the ring's full swing are plotted in doc/plots/varactor_tt.png, against an all-RVT varactor of equal fins (vco bench at tt, commit ed87c92, schematic, drawn by bench/plot_varactor.py). At that swing each flavour's C_av is already a straight ramp over the tuning range, so the slope ratio stays at 1.01 (stretch row varactor_slope). The attempts to lower it are in the design note on flattening the split varactor.

## Mismatch over 64 seeds

The mismatch run (`make mismatch` at commit 6537ac6, schematic, tt only) runs the pump bench over seeds 1 to 64 in place of CI's 8, and counts the dividers at the ring's highest frequency with mismatch in their own cells. The full table is doc/mismatch.md, which bench/mismatch.py generates from that run.

| Figure | Worst over 64 seeds (seed) | Mean | Sigma | Seeds 1 to 8 | Limit or budget |
|---|---|---|---|---|---|
| Reference spur (dBc) | -50.33 (29) | -56.63 | 4.22 | -52.61 | at most -33 |
| BBPD offset, 3 x rms from the nominal balance (ps) | 1.41 | 0.15 | 0.45 | 1.61 | under 1 |
| Pump up/down mismatch at code 8 (%) | 26.9 (34) | 6.4 | 4.8 | 9.9 | under 5 |
| Divider periods with a wrong count at 9.84 GHz, every ratio | 0 of 1024 | | | | 0 |

The spur holds its row with 17 dB to spare. For the BBPD the mean and sigma are of each seed's balance less the nominal. Over 64 seeds 42 balances lie above the nominal, so the lean that the first eight seeds showed is smaller than they suggested, and three sigma about the seeds' own mean is 1.35 ps. The offset still misses its 1 ps budget.

The pump's mismatch is 1.78% on the nominal devices, but over the seeds 36 of 64 miss 5%. Every large value lies at vprop 0.15 or 0.55 V, where the dump amplifier's offset moves a source that has little voltage across it (see the design note on the pump's mismatch over the seeds). At 0.35 V, near where the loop holds vprop, no seed exceeds 2.8%. The dividers count 4 periods a ratio for each seed at the nominal ring's highest frequency, half the count row's 8, and none miscounts.

## Doubled wire load

<!-- from here to its end mark, written by bench/wires.py from the runs of make wires -->

No `make wires` run has been made yet, so the margins with every wire load doubled are not known. They stand on the pending list until that run fills this part.

<!-- end of the part written by bench/wires.py -->

## Loop on transistors

Loop bench, whole deck of 379 transistors with the logic co-simulated, in the signoff run of commit d67a4eb.

| Figure | tt | slow | fast |
|---|---|---|---|
| Phase error, last ten cycles (ps) | 4.16 | 5.80 | 4.73 |
| Starting phase error (ps) | 51.0 | 51.8 | 50.8 |
| Count errors | 0 | 0 | 0 |
| Supply power in lock at 6.0 GHz (mW) | 1.08 | 0.93 | 1.33 |
| Model against transistors, largest difference of the phase step (%) | 6.2 | 11.5 | 12.2 |

## Loop model

Model bench in the signoff run of commit d67a4eb. Bandwidth and peaking are after the trim that the logic chose in the model's cold start, with the BBPD linearised at the estimated jitter, at every ratio and at half, one and twice the jitter. The jitter is an estimate from simulated sensitivities and device noise.

| Figure | tt | slow | fast |
|---|---|---|---|
| Integrated jitter, 10 kHz to 100 MHz at 6.0 GHz (ps) | 3.60 | 1.78 | 7.38 |
| Closed-loop bandwidth, every ratio (MHz) | 9.78 to 9.95 | 9.55 to 9.87 | 9.36 to 9.44 |
| Peaking (dB) | 0.19 | 0.40 | 0.09 |
| Cold start, every ratio (us) | 27.98 | 27.73 | 28.24 |
| Ramps: lol flags / peak error between steps / at a step (ps) | 0 / 50.2 / 128.6 | 0 / 52.1 / 133.2 | 0 / 5.3 / no band step |

Jitter by source at slow (ps, model bench at slow, commit 32df4a0): ring 1.01, vstn bias 0.87, charge pump 0.64, vstn filter 0.46, vcm 0.35, vtune divider 0.22, R 0.17, dividers, PFD and reference buffer 0.10 or less each, BBPD 0.06, sigma-delta 0.06, output buffer 0.03, 1.62 in all. The sigma-delta gave 0.77 ps, and the total 1.78 ps, in the signoff run above, before it moved from the reference onto the ring divided by 4. The phase noise by source is plotted in doc/plots/phase_noise_slow.png, which model/budget.py wrote in the same run at slow. At tt and fast the starving bias vstn dominates (2.88 and 6.48 ps), because the ring is 17 and 41 GHz/V sensitive to it there. The jitter row is judged at slow alone, and the remedy is on the pending list.

The ramp error between band steps is met at every corner. The error at a band step is met at tt and missed at slow, because a carry crossed upward at code 64 needs a step about 1.6 codes smaller than the same carry crossed downward, the integral unit being about 4% smaller a fine band up (see the pending list). The fine bank's carries agree within 0.22 codes at slow and 0.30 at fast (vco bench, schematic), since each bit line has a local driver scaled with its weight.

## Ring phase noise against its thermal bound

A ring of CMOS inverters with long-channel devices (gamma 2/3) cannot do better than L(df) = 7.33 kT/P (f0/df)^2. The noise bench prints the ring's figure of merit at 1 MHz, with the ring's own power in the same run, beside that bound at the corner's temperature (noise bench at commit 59a65f3, schematic, estimates at 6.0 GHz).

| Figure | tt | slow | fast |
|---|---|---|---|
| Ring phase noise at 1 MHz (dBc/Hz) | -83.7 | -86.6 | -81.8 |
| Ring power (mW) | 0.59 | 0.51 | 0.74 |
| Figure of merit at 1 MHz (dB) | 161.5 | 165.1 | 158.7 |
| Bound (dB) | 165.2 | 163.9 | 166.3 |

At slow the estimate lies 1.1 dB past the bound. The devices that carry the ring's edges show more channel noise than the bound assumes. At the middle of an edge at slow and 125 C, the base inverter's PMOS, which gives the largest share of the ring's white noise (19.7%, noise bench at commit 35f4350), has gamma 1.23, its NMOS 1.25 and the footer 1.95, against 2/3 (device noise bench at commit 594aab5, schematic). The device noise model therefore does not explain the figure, and the ring's estimate at slow is optimistic by at least 1.1 dB. If the ring sat at its bound, its line would grow from 1.02 to 1.17 ps and the total jitter from 1.29 to 1.41 ps, within the 3.0 ps limit and the 2.5 ps stretch (model bench at slow, commit 594aab5, schematic). The note "Noise: the ring's estimate at slow lies past its thermal bound" gives the device figures at every corner.

## Logic

The control logic starts the loop by itself: reset and bias wait, divider start, coarse and fine binary search, unit size, acquisition at the fast gain, gain trim, step measurement, then tracking with lock detection. The register map and the sequencer's states are in doc/registers.md.

| Address | Register | Contents |
|---|---|---|
| 0 | control | enable, start, manual, ratio, fast shift |
| 1 | status | state, lock, sticky lol, cal_fail, pinned, failure cause |
| 2 | band | coarse, fine |
| 3 | trim | pump code |
| 4 | step | common stored band step, 6.10 codes (reset 24.0) |
| 5 | accumulator | 6.10 codes |
| 6 | last_count | fdiv edges in the last window |
| 7 | tracking | tracking shift and the shift in use |
| 8 | jitter | estimated BBPD jitter, 1/16 ps |
| 9 | timing | pump wait, trim averages, gear stages |
| 10, 11 | unit_count, shift | counted unit and the calibration shift |
| 12 | target | trim target, 14.2 |
| 16 to 30 | carry_step | stored step of each fine carry |

The logic bench (`tb/build.sh logic`, Verilator, RTL around the loop model with each corner's parameter file) runs 32 cases: cold starts at every corner and ratio, step measurement with the settled code near 10, 32 and 54, ramps, three calibration failures, loss and regain of lock, register writes in mid-sequence, a ratio change and the integral sign. It gives 0 failures, 3 calibration failures flagged and a worst trim error of 3.8%. The reset test in Icarus leaves no output unknown.
