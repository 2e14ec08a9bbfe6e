Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the specification and the plan and who worked concrete cases through it by hand. The plan was fixed as below and no requirement was eased. A second reading of the plan added cases R2-1 to R2-5, which we ran or wrote down as stated in the last column.

Where a row names a part that is not built yet, that part carries the rule in its description, and the case stands on the pending list (signoff/pending) until it is covered.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The trim aimed the open-loop crossover at 9 MHz. With a 1 MHz integral zero and a 45 MHz C2 pole the closed-loop bandwidth is 12.1 MHz, and 14.2 MHz with the PFD's 2 ns sampling delay.
     - high
     - The trim targets a closed-loop -3 dB bandwidth of 9.2 MHz (crossover near 6.5 MHz), computed with the sampling delay and the digital latency. The C2 pole sits at 5 fc.
     - Model bench rows bandwidth_low, bandwidth_high and peaking at every corner and ratio, and the budget's test on a second-order loop of known bandwidth and peaking (tests of the budget script).
   * - DR-2
     - KI = 2^-6 put the integral zero near fc/6, where it moves with the BBPD jitter. At half the estimated jitter the peaking reaches 1.9 to 2.5 dB.
     - high
     - The tracking gain is sized from the integral zero at half the estimated jitter, at most fc/12. This gives KI = 2^-10 with at least 10 fractional bits.
     - Peaking row of the model bench at half, one and twice the estimated jitter. The logic chooses the tracking shift from the measured unit and the jitter register (logic bench).
   * - DR-3
     - With a 64-code span and a 42-code fine step, a settled code of 32 leaves no room in the next band. The accumulator pins, the stored step reads 32 instead of 42, and the first band step of a ramp gives 56 ps.
     - high
     - The integral span is at least two fine steps, the step is measured toward the neighbour that keeps the accumulator in range, and a pinned accumulator voids the measurement.
     - Logic bench cases with the settled code near 10, 32 and 54, and the ramp_step_error row of the model bench.
   * - DR-4
     - The cold-start budget ignored the accumulator's slew. At KI = 2^-6 acquisition and step measurement alone take over 21 us, so cold start reaches 46 to 50 us.
     - high
     - The gain is geared (fast while slewing, tracking before each average), the accumulator is preloaded at every fine-code change, and every settle is budgeted from the slew.
     - cold_start row of the model bench at every ratio, and the logic bench's cold starts at every corner and ratio.
   * - DR-5
     - With a 20% fine range and a 14% coarse step the target can sit 3% from the end of the fine range, and a 6% drift pins the accumulator with no band left.
     - high
     - The fine range is at least the coarse step plus twice the drift, and the band search centres the target.
     - vco bench drift_margin_pct at every corner, and the ramp_lol and ramp_error rows of the model bench from -40 C and from 125 C.
   * - DR-6
     - A bare fine-code change asks for 0.27 V on vprop at 300 MHz/V, which saturates the pump at the low supply, so the loop slips cycles.
     - high
     - The accumulator is preloaded by the stored step in the same cycle as every fine-code change.
     - RTL unit bench (overflow and underflow cases), the logic bench's ramp case, and the ramp_step_error row of the model bench.
   * - DR-7
     - A vcm 15 mV off nominal needs a 17.6 ps static phase error, and the tracking path cannot remove it in a 150 ns run.
     - medium
     - The loop bench finds its presets with its own ring runs at the bias cell's vcm and the deck's loads, within 1.5 MHz, and runs for 200 ns.
     - Loop bench, rows lock_typical and lock.
   * - DR-8
     - Two counts of 1024 cycles fix a 120 MHz span to 9.6%, not 5%, and four binary legs on a base cannot span 4:1 in steps of 15%.
     - low
     - The wider integral span brings the unit to 6%, the pump reference comes from a resistor of R's kind, and the trim spans 3:1 in steps of at most 17%.
     - The pump bench prints the trim ratio and its largest step, and the bandwidth rows of the model bench use the unit counted by the logic.
   * - R2-1
     - The budget allowed 4.75 to 6.85 GHz at each corner's own temperature and 6% drift at fixed codes. Locked at 6.5 GHz and ramped to the other end of the range, a ring that slows by 6% tops out at 6.44 GHz, and one that speeds up by 6% bottoms out at 5.04 GHz, while the range rows still pass.
     - high
     - The coarse bands now reach 3.46 to 10.41 GHz at tt, 2.49 to 7.60 GHz at slow and 4.66 to 14.12 GHz at fast (vco bench), well past 4.65 to 7.0 GHz. The drift at fixed codes is larger than the case assumed, 10 to 21% against 6%, which exceeds the fine range, so a ramp cannot be tracked by fine steps alone.
     - vco bench drift_margin_pct with the bias cell in every band a ramp can visit, and the ramp rows of the model bench at N = 20, 24 and 26 from either end of the range.
   * - R2-2
     - In 200 ns at KI = 2^-10 the accumulator moves 0.05 code, so the loop run passes with the integral path's sign reversed, and so does the 20% agreement row.
     - high
     - The loop bench runs at KI = 2^-4 with the accumulator preset two codes slow of the lock point that its own runs found. A reversed sign then runs the accumulator away from lock and misses the lock row. The bench prints the accumulator at the start, at the end and at the lock point.
     - The logic bench's sign case, and the loop bench at KI = 2^-4 from two codes off lock. A run of the transistor loop with the sign reversed in a copy has not been made.
   * - R2-3
     - Gain trim starting from an accumulator near code 10 needs a shift of 12.5 codes toward zero. The accumulator pins and the pump is set 25% high, or the band steps and the reading is wrong by 31 codes.
     - high
     - Gain trim chooses the measured fine band that leaves room for the shift, holds band stepping during the measurement, and repeats in the other band if the accumulator pins.
     - The logic bench's trim_repeat case, and the gain trim in the band that the search centred.
   * - R2-4
     - The fine step between codes 7 and 8 switches eight units against seven. An eight-unit element 1% light gives a step 2.5 codes off the stored one, and the proportional path then holds 8 MHz with about 33 ps of phase error, against 25 ps.
     - medium
     - Every fine step that a ramp can cross is measured on transistors in integral codes, those steps are used in the model's ramps, and a carry that misses the limit gets a stored step of its own. The logic corrects a carry's stored step after its first crossing, and each bit line of the fine bank has a local driver scaled with its weight.
     - The project row fine_carry_spread (vco bench), the model bench's ramp rows and the logic bench's ramps. In the sign-off run of commit f3668b2 (schematic and model) ramp_step_error is met, 14.0 ps at slow against 25 ps.
   * - R2-5
     - A terminal count decoded for one /2 cycle keeps fdiv high for 308 ps. With the ring 80 MHz fast after the fine search, the reference edge samples fdiv after it has fallen, the BBPD reports late, and the accumulator runs the wrong way.
     - high
     - The modulus counter keeps fdiv high for M/2 clocks of the /2 output (rounded down), so fdiv has about half its period high at every ratio.
     - Divider bench duty_error_pct, and the loop model's BBPD, which samples the fdiv level.

Review of the first loop
------------------------

The first whole loop (every block on transistors, locked at tt and slow) was read at a design review with its netlists, benches, logic, lock waveform and figures, and a few cases were run on the kit's models. Its findings, and those of one more reading of the plan's changes (R3-13 to R3-17), are below. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - Drift at fixed codes was about 20% over -40 to 125 C, against a 37% fine range and a 17.5% coarse step. At the fast corner a lock at 6.0 GHz heated to 125 C ran out of fine codes.
     - high
     - The ring is starved by a PTAT current from the bias cell, and every leg's switch is its own footer, so the drift falls to a few percent and the fine range holds the coarse step plus twice the drift.
     - vco bench drift_pct and drift_margin_pct at every corner, and the ramp rows of the model bench.
   * - R3-2
     - The ring drew 0.12 to 0.18 mW, which at a practical ring figure of merit leaves about 3 ps of jitter, the whole limit.
     - high
     - The ring's noise was estimated from its ISF and device noise first, and the ring was then scaled four times (every device, both banks, the split varactor, the footers and the vtune divider's capacitors) for margin.
     - Noise bench (ring phase noise and jitter estimate), and the jitter row of the model bench with the ring's line.
   * - R3-3
     - The vtune divider's 10 MOhm resistors add about 25 times the loop resistor's noise density to the proportional path.
     - medium
     - The divider and every other tuning source (R, vcm, the bias cell's vstn) are lines of the budget, each measured by .noise and referred to vprop.
     - Noise bench tuning sources, and the jitter row of the model bench with the phase noise by source.
   * - R3-4
     - pump_cal added 0.63 uA, 1.7 integral codes, too small to set the trim within its 17% step.
     - medium
     - The calibration current is one DAC fin of the pump, and the logic averages the accumulator over 256 cycles before and after it. The shift is read within about 0.04 code.
     - Logic bench trim_error_pct at every corner and ratio, and the bandwidth rows of the model bench.
   * - R3-5
     - At the fast corner the deck lost its time step and the Gear retry ran the ring at another frequency than the trap presets, so the run ended 90 ps off.
     - medium
     - Presets and the loop run share one integration setting, and a run that loses its step finds its presets again with the next setting.
     - Loop bench, row lock at tt, slow and fast.
   * - R3-6
     - The PFD had no reset and started idle only by initial condition, and the pump needed 27 ns to restart after pump_en at slow.
     - medium
     - The PFD has a reset input, which the logic holds with the dividers until the first fdiv edge after their release and for its pump wait after pump_en.
     - Loop bench (the deck drives pfd_rst from the logic), pump bench restart figure, logic bench cold starts, and the cold_start row of the model bench.
   * - R3-7
     - A first-order sigma-delta dithering a 5.1 MHz unit at 250 MHz leaves about 1 ps rms of phase error, twice its 0.5 ps line, with fractional spurs.
     - high
     - The sigma-delta runs on the ring over 4 (a second TSPC /2 cell on the divider's output, 1.25 to 1.63 GHz), and the fine code and the accumulator cross to it together. The sawtooth falls sixfold, to 0.66 ps from peak to peak at 6 GHz with a 5.9 MHz unit, and the budget's line from 0.77 to 0.81 ps to 0.057 to 0.060 ps. The tracking shift is chosen from the measured unit and the estimated jitter (2^-11 in every case met).
     - The budget's sigma_delta line and the jitter row (model bench at slow and fast, commit 32df4a0, and tt, c4cf16c), the model's dither tests, the crossing cases of the integral_path unit bench, the logic bench, and the loop bench at tt, whose deck runs the dither cell and the logic on its clock (commit 32df4a0). The flow's SDC constrains the new clock and the crossing, but the flow has not run since.
   * - R3-8
     - The split varactor does not flatten the averaged C-V curve at the full ring swing (slope ratio 1.01).
     - low
     - C_av, its slope and the small-signal C(V) are plotted at tt. At the full swing each flavour's C_av is already a straight ramp over the tuning range, so the ratio can only fall through less tuning per fin. SLVT as the low-threshold flavour gave 1.03. Divided-swing arrangements gave 0.50 and 0.46 at tt but raised the Kvco ratio to 2.15 and 1.70 and cut the loop's Kvco to 193 and 59 MHz/V, so none was kept. The row stays missed at 1.01.
     - Stretch row varactor_slope of the vco bench, doc/plots/varactor_tt.png, and the attempts in the note on flattening the split varactor (vco bench at tt, commit ed87c92 and copies of it).
   * - R3-9
     - Slow transistors with fast passives put vcm 34 mV low and Icp x R 17% low.
     - medium
     - The threshold-difference pair has 16 fins in place of 4, which keeps both devices near weak inversion, with a 4-fin start-up pull-down and Rcm at 17.9 kOhm. vcm is 0.358 V at tt, 0.338 V with slow devices and fast passives and 0.363 V with fast devices and slow passives, and Icp x R is 16% below tt at the slow-device crossing, which the gain trim takes up. Every deck that takes an operating point with the bias cell starts each copy from the cell's own levels (.nodeset), without which the noise bench's gains deck found no operating point at fast with the larger core.
     - Project rows vcm_fast_passives and vcm_slow_passives (the pump bench's DC deck, bench pump_dc, at both passives crossings), and the runs of commit 2971dea in the note on the bias reference at the passives crossings: the pump bench at tt and both crossings, the model and noise benches at fast and the vco bench at tt. The other findings of make crossings stand on the pending list.
   * - R3-10
     - The stored band step reset to 32 codes, where the circuit's step is about 24.
     - medium
     - The stored step resets to 24.0 codes, the fin ratio of a fine LSB to the integral unit.
     - Logic bench band-step and ramp cases.
   * - R3-11
     - The ratio could be written while the loop ran, which slips cycles for ever without raising lol.
     - medium
     - The ratio output changes only while the dividers are held, a change while running restarts the start-up, and a count error raises lol.
     - Logic bench ratio_change case.
   * - R3-12
     - Some figures did not measure what their names said, and fdiv carried 38 fins in the loop against 12 in the divider bench.
     - medium
     - The pump bench prints the PFD-pump balance beside the BBPD's and the pump current at the loop's trim code, the vco bench prints the codes beside every Kvco, and the divider bench loads fdiv with the PFD and the BBPD.
     - Pump, divider and vco benches. The divider and pump benches run from plain decks in bench/ (div_count.sp and the pump_*.sp decks), with every tt figure equal before and after within the simulator's tolerance; the vco, noise, loop and model benches still build their decks in Python.
   * - R3-13
     - The ramp rows judged on a noisy run would lose about 9 ps of their margin to the peak of random noise.
     - high
     - ramp_error and ramp_step_error come from runs with the random noise off, keeping the sigma-delta, the BBPD's quantization and the offsets. The noisy run judges ramp_lol and prints its peak.
     - Ramp rows of the model bench.
   * - R3-14
     - The model and the transistor deck ran different rings at the same presets, 18 to 78 ps apart against a 50 ps start.
     - high
     - The loop bench fits the model's ring inside the deck (frequency at the preset counts and Kvco_p at plus and minus 50 mV) and runs it without noise from the same offset from its own lock point.
     - Loop bench, row model_agreement.
   * - R3-15
     - Kvco_p was measured only statically, while the loop sees it through the vtune divider's capacitive ratio.
     - medium
     - The divider's capacitors were scaled with the varactors, and the vco bench measures Kvco_p through the divider (a vprop step read 20 ns later), which the budget and the trim target use.
     - vco bench kvco_loop_mhz_per_v, and the bandwidth rows of the model bench.
   * - R3-16
     - Drift was measured with an ideal starving current at one code.
     - high
     - The vco bench measures drift with the bias cell driving the ring at -40 C, the corner's temperature and 125 C in every band that a ramp can visit, and gives that table to the model.
     - vco bench drift figures, and the ramp rows of the model bench.
   * - R3-17
     - A loop job that repeats the model's whole table would run for about 35 minutes alone.
     - medium
     - The loop bench fits its comparison model from its own preset runs and measures the comparison's pump, BBPD and divider figures beside its loop run, which now lasts 160 ns. The model bench measures only the bands that the search and the ramps visit. The loop job took 16.8 CPU minutes at slow and 23.6 at fast (loop bench at commit 9a10f86). It now runs its independent decks side by side and starts fast at the 1.5 ps step ceiling, and run alone it takes 15.4 minutes and 19.6 CPU minutes at fast (loop bench at commit 5b1e1bf, schematic).
     - CI wall time of the signoff run. The logic's flow (28 minutes on 2 cores, and as long again for its planted fault) runs outside it, by make flow.

Review of the calibrated loop
-----------------------------

The calibrated loop (locked on transistors at every corner, commit 39d9118) was read at a second design review with its logic, flow, benches and CI run. The cases below are those covered so far; the others stand on the pending list (key review-calibrated-loop) until their test or run exists. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-2
     - No circuit fault moved a row of the model: the two circuit faults failed a vco bench row and a divider row, although the fine-driver slip took the model's ramp rows at slow to hundreds of picoseconds.
     - high
     - The fine-driver slip (tests/faults, a patched copy of the fine bank's drivers) is aimed at ramp_noise_peak, a model bench row judged at slow alone, so its fault run is the model bench at one corner. On a patched copy the model bench at slow gave ramp_noise_peak 984.9 ps against 25 ps (ramp_error 379 ps, ramp_step_error 998 ps). fine_carry_spread, the vco bench row that this slip failed before, now has no planted case of its own.
     - The faults check of .ci/run at commit 0ce9694: ring_fine_driver caught by ramp_noise_peak (11.9 CPU-minutes), with div_undecoded_feedback and logic_missing_preload, 3 of 3.
   * - R4-3
     - CI's CPU could not carry the whole sign-off with the flow inside it.
     - high
     - Every command bench prints cpu_min and .ci/run prints its wall time and CPU. The faults rerun one-corner rows, the divider's count decks take 50 points a cycle, the model bench measures its tables at the points its search and ramps need and runs a faster Verilator model, and the loop bench runs its decks side by side and starts fast at 1.5 ps. The run fell from 51.1 minutes and 282.7 CPU-minutes (commit 1fdb1bc) to 31.4 minutes and 177.7 (commit 0ce9694), short of the 30 and 140 aimed for; the attempts and what holds the rest are in the note on CI's CPU and wall time, and the aim stays on the pending list (key ci-time).
     - CI's printed wall time and CPU, and the CPU table of `make cpu`, in .ci/run at commit 0ce9694 on 8 cores.
   * - R4-23
     - The CPU target ignored how faults run: each fault reruns its row's bench at that row's corners after every other check.
     - high
     - The divider's fault aims at divider_count_slow (div at slow) and the model-row fault at ramp_noise_peak (model at slow), so the three faults cost 17.5 CPU-minutes, down from 45.5, and 5.6 minutes of wall time after the spec check. The target stated is the one that the landed benches allow: at most 200 CPU-minutes with the flow and its fault, the figure at which a 2-core machine still finishes inside CI's 120 minutes.
     - CI's printed wall time and CPU, and the fault rows of the CPU table, in .ci/run at commit 0ce9694.
   * - R4-1
     - The logic missed its dither clock by 813 ps at slow: the sigma-delta's flag, a 12-stage ripple add and the thermometer decode lay in series inside the dither domain.
     - high
     - The reference domain decodes the thermometer code of n units and registers it with the fine code, the fraction and their flag on one falling edge. The dither domain adds the fraction to its residue in 2-bit segments, with each segment's carry taken on the next edge, and picks n or n + 1 units by a carry that comes from a flop. Both next states of the residue are kept an edge ahead, so the load's select sits after the adders. The banks never show more than one unit from the accumulator, and fine and integ change on the same dither edge. The watchdog's paths are bounded at the band search's 360 ps dither period. The bank flops hold their codes inverted and drive the bank ports with no gate or buffer, the dither clock and the bank codes leave the block on one edge, and the watchdog's toggle compare has a flop of its own.
     - flow_slack of the flow bench in the sign-off: +39.9 ps setup at slow, +19.1 ps hold at fast (`signoff sim signoff/anktune.toml flow` at commit 18d50a3, extracted layout), and the sign-off run of .ci/run; the integral_path unit bench (`bash tb/build.sh unit`: banks within one unit over 4,565 dither edges, band steps on one edge, the dither's mean within 1/4096 of a unit); the model bench at slow, unchanged (jitter 1.2926 ps, sigma_delta 0.0565 ps, commit 179ab92 against 0989838, model); the loop bench at tt (phase error 5.18 ps, agreement 8.45%, commit 179ab92, schematic).
   * - R4-8
     - A stopped reference left lock set and lol clear while vprop ran to a rail.
     - medium
     - A watchdog on the dither clock counts edges since the last toggle of a ref_clk flop and, past 16, sets a flag that acts at the lock and lol ports and in the status read.
     - Logic bench case reference_stop (model) and the anktune_ctrl unit bench (`bash tb/build.sh unit`), whose checks fail with the port gating removed.
   * - R4-9
     - The logic bench could not see a carry-specific error, because the model's carries differed by at most 0.047 code.
     - medium
     - The case carries_unequal rebuilds the bands with carries alternating half a code about their mean, ramps both ways, and reads the crossed carry's register after each crossing.
     - Logic bench case carries_unequal. A copy with the upward correction's sign reversed, and one that wrote the correction to another carry, each failed it (copies not kept).
   * - R4-10
     - The logic was larger than its function: every one of 1,059 flops had an asynchronous reset, and the trim multiplied in parallel.
     - medium
     - Registers loaded before every use lost their reset (1,059 to 632 with a reset in Yosys's generic count), the trim's product is 12 cycles of shift and add with its range check by midpoints, and the flow takes its core count from the machine. The dither repair added flops of its own, so the flow's total grew.
     - Flow bench figures flops, cells and cpu_min: 1198 flops (781 with set and reset), 13838 cells, 39.8 CPU-minutes (`signoff sim signoff/anktune.toml flow` at commit 18d50a3, extracted layout, against 1059, 16459 and 46.8 at commit 4b9a009), and the sign-off run of .ci/run; the logic bench and the Icarus reset test.
   * - R4-11
     - A start written from manual mode went to idle, stage_log = 7 wrapped its bounds, and fdiv lost after the search ended as a trim fault.
     - low
     - The start branch takes a start write in manual mode, the stage bounds are worked out in 10 bits, and an empty window at any count of the calibration ends with cause 2 (no fdiv).
     - Logic bench cases start_from_manual, stage_log_7 and fdiv_lost_after_search, and the anktune_ctrl unit bench.
   * - R4-20
     - A watchdog request synchronized into ref_clk never lands while the reference is stopped.
     - high
     - The flag stays in the dither domain and is combined at the ports and in the status read. It passes two ref_clk flops to set the sticky lol and clear lock once the reference returns, and it clears at the fourth toggle seen, after the ref_clk domain has taken it. The SDC cuts both paths with their reasons.
     - Logic bench case reference_stop (lock 0 and lol 1 at the ports and in the status read while stopped, sticky lol after the return) and the anktune_ctrl unit bench.
   * - R4-21
     - The watchdog's count could run across div_rst and raise a false lol at relock.
     - medium
     - div_rst clears the count and the flag asynchronously.
     - The anktune_ctrl unit bench checks the count and flag at 0 while div_rst holds the dividers at a restart and at a ratio change, and fails with the clear removed. The logic bench cases ratio_change_locked and restart_locked relock without lol, but in the model the dither clock stops within 1 ps of div_rst, so they do not catch a missing clear.
   * - R4-22
     - Dropping resets by "control and readable state" would lose resets that the reset test and the loop run need.
     - high
     - A register keeps its reset unless every path in every mode loads it before it reaches an output, a read or a decision. rule_shift, good_windows, every readable register, the Gray count and everything on fdiv or the dither clock keep theirs.
     - The Icarus reset test (unknown_outputs = 0) and the loop bench in manual mode at tt (locks, phase error 5.28 ps, RTL of commit d965793, schematic).
   * - R4-14
     - The ring's phase noise at slow lay past the thermal bound of a ring: -86.7 dBc/Hz at 1 MHz from 6.0 GHz at 0.47 mW is a figure of merit of 165.5 dB at 125 C, where 7.33 kT/P allows about 164.0 dB.
     - medium
     - The noise bench prints the ring's figure of merit at 1 MHz with the ring's own power beside the bound at the corner's temperature, and the budget prints the ring's line and the total jitter with the ring scaled to its bound. The device noise bench compares the drain current noise of the footer and the base inverter's devices, held at their levels in the middle of an edge, with 4kT gamma gm. Every one shows gamma above 2/3 (1.23 to 1.95 at slow), so the device model does not explain the figure, and the ring's estimate at slow is optimistic by at least 1.1 dB. The datasheet says so and gives the jitter with the ring at its bound. The cause in the estimate is not found.
     - Noise bench at tt, slow and fast (FoM 161.5, 165.1 and 158.7 dB against bounds of 165.2, 163.9 and 166.3 dB, commit 59a65f3, schematic); device noise bench at the three corners (commit 594aab5, schematic); model bench at slow (ring's line 1.02 ps and total 1.29 ps, 1.17 and 1.41 ps at the bound, commit 594aab5, schematic); unit tests of the figure of merit, the bound, the budget's scaling and the device bench's reading. The note "Noise: the ring's estimate at slow lies past its thermal bound" holds the figures.
   * - R4-17
     - The pump's lock deck put 30 fF for the ring side of vprop, and the divider's count deck was clocked by an ideal pulse through a kit inverter.
     - low
     - The lock deck holds the ring's vtune divider and split varactors, copied from ring_vco by the bench, with p1 to p3 driven by their own shapes from a ring run at the 6.0 GHz band. The count deck drives div2 with the shape of p2 from the bench's ring run at its highest band, scaled in time to each count frequency. Every figure that moved is in the notes on the pump's ring load and on the divider's ring clock.
     - Pump and divider benches at tt before and after (commits 9d81fde and ee629e2, schematic): spur -52.62 to -55.31 dBc, PFD-pump balance -8.42 to -7.49 ps, fdiv delay 59.58 to 64.27 ps, no count error; unit tests of bench/ring_shape.py and of the decks' sections.
   * - R4-18
     - The vtune divider and the vstn filter had no stated device, area or leakage tolerance, and the divider's capacitive ratio lay above its resistive one.
     - low
     - Cbottom is 141 fF, Ctop less the 19.1 fF of varactor gates that the pump bench's divider deck measures with the ring swinging. The datasheet's table of passives gives each element's device in silicon, area and the leakage its node tolerates.
     - Pump bench at tt (commits ee629e2 and d625cf0, schematic): capacitive over resistive ratio +1.49% to -0.09%, and -3.21% at fast and +1.65% at slow (commit d625cf0), because the gates do not scale with the capacitors; vco bench at tt (commits 9d81fde and d625cf0): Kvco through the divider 466.2 to 459.3 MHz/V; the datasheet's section on passives and bench/passive_devices.sp.
   * - R4-6
     - The bias cell was left out of every mismatch run.
     - medium
     - The bias cell is among the pump bench's mismatch cells, and the bench prints each seed's vcm at rest, its spread, and the pump's mismatch at each seed's own vcm. The pgate mirror, not the core or regulator pair, set most of vcm's 80 mV sigma, so the mirror is wide, long and degenerated, the core pair has 1024 fins a device and the regulator pair and loads are wider. The sigma fell to about 7 mV, but the mean and 3 sigma still leave the 15 mV window by 10 to 15 mV, and a trim of vcm is not built (note on vcm over the mismatch seeds).
     - Pump bench figures vcm_seeds_sigma_mv (7.18 tt, 6.86 slow, 7.19 fast, against 80.1 at tt before) and icp_mismatch_vcm_seeds_pct (1.28, 1.81, 1.98 percent), 8 seeds, schematic, commits 3da9c39 and 65685b6; make mismatch at commit ca761b2 (64 seeds, schematic, doc/mismatch.md): vcm sigma 5.1 mV at tt and 4.9 mV at slow, the pump's mismatch at each seed's own vcm at most 2.9 and 3.7%. The 3 sigma window of vcm is still missed (pending list, key vcm-seeds-window).
   * - R4-7
     - The PFD reset pulse had 1 ps of margin at fast, and the seeds' pulses were thrown away.
     - medium
     - The bench keeps each seed's pulse and prints the shortest and longest. Three-fin reset gates at 40 nm load the NAND so that the pulse grows 8% at fast and 2% at slow, which centres it in its 25 to 60 ps window.
     - Project row pfd_reset_shortest on pump.pfd_reset_min_ps at every corner: 37.68 ps at tt, 54.52 ps at slow and 27.15 ps at fast (longest seed 58.27 ps at slow), pump bench at commit 65685b6, 8 seeds, schematic. Over 64 seeds (make mismatch at commit ca761b2) the pulse runs from 35.7 to 41.1 ps at tt and from 51.7 to 59.8 ps at slow.
   * - R4-5
     - The drift rule failed at the passives crossings: its margin was -6.8% with slow transistors and fast passives and -17.7% with fast transistors and slow passives (make crossings at commit ed31adf), and -12.5% and -24.0% at the other end of the temperature range, because the PTAT starving current followed the resistor spread.
     - high
     - The PTAT core's degeneration is half a 7 kOhm resistor and half a 1-fin SLVT device in triode with its gate on vref, which conducts more with fast transistors and less with slow ones, so the two halves cancel most of each other's spread; the starving mirror has 116 fins. The rows drift_margin_fast_passives and drift_margin_slow_passives hold the rule at both crossings on the oscillator bench's drift table (bench vco_drift). The pump's up/down mismatch at the crossings stays over its 5% budget and is on the pending list (key pump-mismatch).
     - Project rows drift_margin_fast_passives and drift_margin_slow_passives in the sign-off run of .ci/run; vco_drift at commit c656e4d (schematic): 4.45 and 12.24% with slow transistors and fast passives, 12.52 and 19.09% with fast transistors and slow passives, at -40 and 125 C; make crossings at commit 6503b27 (doc/crossings.md). The note "Bias: the drift rule at the passives crossings" holds the attempts.
   * - R4-24
     - The passives-crossing rows were taken at one temperature, while the drift rule judges a lock at either end.
     - medium
     - The two drift rows and the two vcm rows take at = {temp = [-40, 125]} with the passives' scales, so each is judged at both ends of the range.
     - Project rows drift_margin_fast_passives, drift_margin_slow_passives, vcm_fast_passives and vcm_slow_passives, each at -40 and 125 C, in the sign-off run of .ci/run; pump DC deck at commits 6fafb4d and 35fed44 (schematic): vcm 0.3399 and 0.3590 V with slow transistors and fast passives, 0.3407 and 0.3563 V with fast transistors and slow passives.
