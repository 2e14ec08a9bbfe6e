# Loop model and noise budget

The loop model is the whole PLL in the reference's time base. anktune_model (model/anktune_model.sv) stands for the analog top, and the control logic itself (rtl/) closes the loop around it in model/loop_top.sv. The noise budget and the linear loop are in model/budget.py. Both take their figures from the block benches at one corner, through blocks.json, and the model bench (bench/model.py) ties them together.

## Model

The model advances from event to event (reference edges, the inputs read after each falling edge of ref_clk, the banks' load on the third dither edge after it, the PFD's edges and reset, the BBPD's sampling instant and the divider's thresholds), and between events it solves every state in closed form.

| Part | Equation or rule |
|---|---|
| Ring | f = f_band(coarse, fine, units) d(coarse, fine, T) (1 + s g(vprop)), with f_band linear in the integral count between the band's figures at integral 0 and 63 |
| Unmeasured band | from a measured neighbour in the same coarse code, shifted by the carry's step in integral codes times the neighbour's unit; with no chain of carries, a period interpolated in the fine code between the nearest measured bands on either side, and in a coarse code with no band at that fine code, the geometric mean of its two coarse neighbours (such bands are probed only by the band search) |
| Drift d | linear in temperature between a band's rows, and linear in the fine code between the bands of the same coarse code that have rows (the nearest one beyond the last) |
| Tuning g | the static tuning curve as a share of the frequency at vcm, scaled by s = Kvco through the divider over the static Kvco |
| vprop | C2 dv/dt = I - (v - vcm)/R, exponential between events; the pump holds vprop at a rail once it reaches it |
| Phase | the integral of f, exact for g linearised at the start of each interval |
| PFD | tri-state, reference input delayed by the PFD-pump offset, both outputs held for the reset pulse, held idle by pfd_rst |
| Pump | up = Icp (1 + m/2), down = Icp (1 - m/2), pump_cal adds the calibration current, and after pump_en the current rises as 1 - exp(-t ln10 / t90) |
| Dividers | a threshold every N ring cycles, the output rising div_delay later and falling after the measured duty share; held low in div_rst, and the first rising edge comes N (1 - duty) cycles after release |
| BBPD | bb_late is the inverse of the fdiv level at the reference edge plus the BBPD offset |
| Integral bank | the logic's reference-domain fine code and accumulator, taken on the third dither edge (ring over 4) after each falling edge of ref_clk; until the next load the bank holds the integer part plus c / D units, where c = floor((r + D F) / 4096) is the count of the D dither periods to the next load that the logic's sigma-delta turns the unit on, with its residue r carried; applied at once while the dividers are held |
| Noise | Gaussian time errors from a seeded xorshift64* generator: reference edges (white), BBPD sampling (white), ring and pump (a random walk of the ring's edges each cycle) |

The assertions stop a run when vprop leaves the rails, the ring frequency is not positive, an fdiv period differs from N ring cycles at the present frequency by more than 30%, or the next event lies before the present time. At load, vcm must lie between the rails, and R C2, the pump restart and the fdiv duty must be positive.

The parameter file is read from +params=FILE, one `name value` a line with `#` comments. A missing name, a repeated name or a line that does not read as a name and a number is fatal. budget.py writes it from blocks.json. The main names are listed below; the tables are indexed from 0.

| Names | Meaning |
|---|---|
| corner_temp_c, vdd_v, ref_hz | corner temperature (where the band table holds), supply, reference |
| band_count, band_K_coarse, band_K_fine, band_K_f0_hz, band_K_f63_hz | measured bands at integral 0 and 63, at vcm |
| step_count, step_K_coarse, step_K_fine, step_K_codes | carry from fine K to K + 1, in integral codes |
| kvco_count, kvco_K_v, kvco_K_share, kvco_loop_scale | static tuning curve, and Kvco through the divider over the static one |
| drift_count, drift_K_coarse, drift_K_fine, drift_K_temp_c, drift_K_ratio | frequency over that at the corner temperature, at fixed codes |
| icp_C_a, mismatch, r_ohm, c2_f, cal_a, vcm_v, reset_pulse_s, pfd_pump_offset_s, restart_s | pump and loop filter |
| bbpd_offset_s, div_duty, div_delay_s | detector and dividers |
| noise_reference_s, noise_bbpd_s, noise_ring_s, noise_pump_s | per-cycle time errors |
| ki_shift, target_code, jitter_code | tracking gain, and the trim target and jitter registers of the logic |
| fit_f0_hz, fit_kvco_hz_per_v, fit_unit_hz, fit_units | optional: a ring fitted in the transistor deck, f = f0 + Kvco (vprop - vcm) - unit (units - fit_units), which replaces the band tables |

### Why Verilator with --timing

The model needs real-valued delays and the RTL unchanged, so it is written as one event process with `#` delays, built with `verilator --binary --timing`. A build takes about 21 s of CPU and is made once per run folder. The C++ is compiled with -O2 in place of Verilator's -Os default, which cut a 16.5 ms ramp at N = 24 (4.14 million cycles with its cold start) from 44.6 s to 29.7 s of CPU with the same figures (tests/cases/model_params_tt.txt). A run then took about 7 us of CPU a reference cycle, and with the changes in Loop model: run speed a ramp takes about 3.3 us. A cycle-driven C++ main would be faster but would need its own scheduling of the two clock domains of the logic, which the simulator already gives.

Every wait is found from the absolute event time and the time that the chain of waits has reached in whole fs (`t * 1e12 - clock_fs / 1000`, which is `$realtime` whenever the model waits), so the rounding to 1 fs does not accumulate. In loop_top an event that moves no output runs ahead of the simulator's time (Loop model: run speed, Changes). The logic's codes change in the same time step as the falling edge of ref_clk, so the model reads its inputs 1 ps later.

## Runs

model/run.py builds the model in its folder and runs one scenario a sub-folder. Every run writes a trace with one record for each rising fdiv edge (time, phase error and the codes and flags), which model/measure.py reads.

| Command | What it runs | Figures |
|---|---|---|
| `python3 -m model.run cold --folder F --params P --ratio N` | the logic's own start-up at the corner temperature | lock_time_us (to the last assertion of lock, lock held to the end), trim |
| `python3 -m model.run ramp --folder F --params P --ratio N --start cold\|hot [--noise]` | a cold start at the corner temperature, a move at 20 C/ms to -40 or 125 C, then 10 C/ms to the other end | ramp_error_ps, ramp_step_error_ps, ramp_steps, ramp_lol, ramp_peak_ps |
| `python3 -m model.run all --folder F --params P` | cold start at N = 20, 22, 24, 26 and the six ramps at N = 20, 24, 26 with and without noise | every figure above, and the worst of each |
| `python3 -m model.run step --folder F --params P --ratio N --preset C,F,ACC,ICP,STEP --lead S --cycles K --out FILE [--ki-shift K]` | a manual preset, the reference leading the first fdiv edge by S seconds, no noise | the phase error of every fdiv edge in FILE |

The band of a ramp is chosen by the logic's own start at the corner temperature, because the vco bench measures the bands of that choice and the fine codes that the ramps reach from it. A start at -40 or 125 C would need the bands that the search visits there, which no bench measures. A ramp is judged from its first cycle to its end, and the loop must be locked when it begins. "At a step" means within 8192 fdiv edges after a change of the fine or coarse code; the integral path needs about 4096 decisions at the tracking gain to remove a preload error of two codes. ramp_error_ps and ramp_step_error_ps are taken from the runs without noise, which keep the sigma-delta, the BBPD's quantization and both offsets. ramp_lol counts the rising edges of lol in the noisy runs. A noisy run that cannot begin its ramp because the logic has already raised lol (in cal_fail, or while moving to the ramp's start) counts once. A run left without lock for any other reason leaves the ramp rows out, with a note.

In the step run the logic goes through its manual mode. It releases the dividers, waits pump_wait cycles and the first fdiv edge, and then releases the PFD and starts tracking. The reference is placed at the dividers' release so that it leads their first rising edge by the given time.

## Budget

budget.py reads blocks.json and fails on a missing key, a wrong shape, a band that is not slower at integral 63, a Kvco that is not positive or a trim table that does not rise.

- The ring's phase noise follows the contract's formula: each device group's noise at every phase point is fitted as W + K/f^a, white noise goes through the rms of the ISF and flicker through its mean.
- tune_voltage sources go through Kvco^2, pump_current sources through Kvco^2 |Z|^2 times their duty, with Z = R / (1 + s R C2).
- The sigma-delta line is white phase of variance (2 pi U Td)^2 / 12 up to 1 / (2 Td), with Td the dither period, four ring periods. The BBPD's decisions carry white noise of variance 1 - 2/pi at the accumulator's input.
- Sources inside the loop are high-passed by 1/(1 + G), input_time sources low-passed by G/(1 + G), output_phase sources pass.
- For the model's noise, input_time sources whose name holds "bbpd" act on the BBPD's sampling instant alone, and the others on the reference edges.
- The BBPD is linearised at the rms error that the detectors see up to f_ref/2, found by iteration, and bandwidth and peaking are given at half, one and twice that sigma.
- C2 is the capacitance on vprop that the noise bench reads from vprop's admittance at 10 MHz, averaged over four frozen phases of the ring. It holds the pump's own capacitor and output and the ring's vtune divider with the varactor gates behind it (179.7 fF against the pump's 100 fF in the model bench's schematic run at tt, and 213.9 fF against 120 fF at slow). The pump's capacitor alone is kept in the report as c2_pump_ff.
- G has the proportional path with the C2 pole and half a reference period of sampling delay, and the integral path with a latency of one period and 2.5 dither periods (half a period to the falling edge, two to three dither periods to the banks and half a period of hold).
- Stability is checked on the characteristic polynomial with order-6 Pade delays.
- Kvco and the integral unit are measured in the band for 6.0 GHz and scaled with the frequency N x 250 MHz, because both are shares of the ring's capacitance. The crossover at one trim code then does not move with N, and the logic's trim, which reads the same shares, chooses one code at every ratio.

The trim target is the crossover that gives 9.2 MHz of closed-loop bandwidth at N = 24. The gain trim compares shift x unit count x (6 + code) with a target that is independent of N, 2 pi fc (I_cal / I_step) x 64512 / f_ref, held in 14.2 fixed point (target_code). The jitter register holds the sigma in sixteenths of a picosecond (jitter_code). zero_rule is fz / (fc/12) at half the sigma, at most one where the tracking gain keeps the integral zero at fc/12.

With fc = 9 MHz, fz = 1 MHz and the C2 pole at 45 MHz the budget gives 12.4 MHz of closed-loop bandwidth, and 14.8 MHz with 2 ns of delay in both paths (the review's hand figures were 12.1 and 14.2 MHz).

## Model bench

bench/model.py measures the blocks at one corner with the block benches' own functions, writes blocks.json, runs the budget, runs `all` on the model and runs the budget again at the logic's trims. The block functions run only what blocks.json holds.

| Part | What it runs for blocks.json |
|---|---|
| Ring (bench/vco.py) | the bands of the band search and of the ramps at integral 0 and 63, the carries between them, the drift rows, Kvco at vcm, through the divider and along nine vprop points |
| Pump (bench/pump.py) | one DC deck for the trim table, mismatch, vcm and calibration current, the nominal BBPD balance and lock run, the PFD-pump balance and the restart |
| Dividers (bench/div.py) | one run at 6.0 GHz and the loop's ratio for the duty and delay |
| Noise (bench/noise.py) | the ISF, twelve frozen ring phases, four frozen tuning phases (with vprop's capacitance), the pump and the input chains, at the codes that the ring entries give |

We ran the bench with signoff on the schematic at slow and tt in two parallel runs. At tt the whole bench reported 20.9 CPU minutes (build/sim_model_tt). An earlier tt run that stopped at the budget, before the trim target register was widened, spent 12.1 CPU minutes on the block measurements, so the model's runs take about 9 of the 20.9. At slow it reported 19.6 CPU minutes (build/sim_model_slow). The fast corner was not run to its end.

## Results on the test parameter sets

These come from the model on the test inputs tests/cases/model_params_<corner>.txt, which are made from the landed bench figures of the signoff run of commit bc5fb50 with the assumptions listed in their header. They check the model and the logic together and are not figures of the design.

| Run (`python3 -m model.run ...`) | Result |
|---|---|
| all, tt, slow and fast: cold start at N = 20, 22, 24, 26 | lock 32.95 us after the start bit at every ratio and corner, because every stage of the sequence runs its fixed windows; trim 6 (tt, slow) and 3 (fast) |
| all, tt, after the logic's shorter averages were merged | lock 27.48 us at every ratio, trim 6; ramps 4.59 ps between steps and 6.90 ps at steps, 9 band steps each, noisy peak 6.90 ps, no lol; 9.4 CPU minutes for the whole command |
| cold, tt, N = 24 | stored step 24.68 codes against 24.66 in the table |
| step, tt, N = 24, PFD-pump and BBPD offsets zero | error falls by e in 24 ns against 1/(2 pi fc) = 25.3 ns |
| all, tt: ramps | all six hold lock: 4.59 ps between steps, 6.99 ps at steps (N = 20 from -40 C), 7 to 10 band steps each; noisy peak 6.46 ps, no lol |
| all, slow: ramps | N = 20 and 26 hold lock both ways (at most 5.1 ps between steps, 4.5 ps at steps); at N = 24 the loop loses lock on the way from 125 C to -40 C and in the ramp down from 125 C |
| all, fast: ramps | N = 20 both ways hold lock (at most 5.0 ps between steps, 4.7 ps at steps); at N = 24 and 26 the loop loses lock on the way from -40 C to 125 C and in the ramp up from -40 C |

Every loss of lock here comes when the accumulator reaches a rail with no fine code left. The drift at fixed codes in the slow and fast inputs (about 20% over the range, against 11% and 10% each way at tt) is more than the fine range can track from the band that the search chooses at the corner's own temperature, as the band plan's drift rule predicts. These runs used the ramps from the corner temperature; the earlier form of the ramp, a cold start at -40 or 125 C, lost lock in five of six ramps at tt.

An earlier version of the test inputs scaled the integral unit with the square of the frequency, which put the carry steps of the low bands at 27 codes against the logic's design value of 24. The step measurement's preload was then 3 codes off, the gear from the fast gain removed only about 2, and the second average was taken with 60 to 70 ps of static phase error. At 125 C this halved the gain trim's measured shift (1.05 codes against 2.6), and calibration ended in cal_fail at N = 20 and 26. The inputs now keep the step in codes constant across bands, as a capacitance ratio does, but the logic's margin to a carry step 3 codes from its design value is small.

## Limits

- Kvco through the divider enters as one scale on the static curve at every frequency. The divider's own pole near 400 kHz and its static share are not modelled.
- The frequency is linear in the integral count within a band, and an unmeasured band takes its neighbour's unit.
- The noise of the ring and the pump enters as white frequency noise. Flicker and the detailed spectra stay in the budget.
- The coarse code acts 1 ps after the falling edge of ref_clk, the fine and integral banks on the third dither edge after it, with no bridge delay. The dither pattern within the D dither periods between two loads is left out; it moves the phase by at most one unit for one dither period (0.66 ps at 6 GHz with a 5.9 MHz unit).
