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
     - Model rows bandwidth_low, bandwidth_high and peaking, and a test of the budget script on a loop of known bandwidth. Not yet covered: the model and the budget script are not built.
   * - DR-2
     - KI = 2^-6 put the integral zero near fc/6, where it moves with the BBPD jitter. At half the estimated jitter the peaking reaches 1.9 to 2.5 dB.
     - high
     - The tracking gain is sized from the integral zero at half the estimated jitter, at most fc/12. This gives KI = 2^-10 with at least 10 fractional bits.
     - The accumulator has 12 fractional bits and a programmable gain (RTL unit bench). The peaking row at half, one and twice the jitter needs the model and is not yet covered.
   * - DR-3
     - With a 64-code span and a 42-code fine step, a settled code of 32 leaves no room in the next band. The accumulator pins, the stored step reads 32 instead of 42, and the first band step of a ramp gives 56 ps.
     - high
     - The integral span is at least two fine steps, the step is measured toward the neighbour that keeps the accumulator in range, and a pinned accumulator voids the measurement.
     - The integral span is printed by the vco bench (overlap_pct). Step measurement and its logic bench cases are not built yet.
   * - DR-4
     - The cold-start budget ignored the accumulator's slew. At KI = 2^-6 acquisition and step measurement alone take over 21 us, so cold start reaches 46 to 50 us.
     - high
     - The gain is geared (fast while slewing, tracking before each average), the accumulator is preloaded at every fine-code change, and every settle is budgeted from the slew.
     - The fast gain and the preload are in the RTL and its unit bench. The cold_start row needs the model and is not yet covered.
   * - DR-5
     - With a 20% fine range and a 14% coarse step the target can sit 3% from the end of the fine range, and a 6% drift pins the accumulator with no band left.
     - high
     - The fine range is at least the coarse step plus twice the drift, and the band search centres the target.
     - The vco bench prints the drift at fixed codes (drift_pct) and the band spans. The ramp rows need the model and are not yet covered.
   * - DR-6
     - A bare fine-code change asks for 0.27 V on vprop at 300 MHz/V, which saturates the pump at the low supply, so the loop slips cycles.
     - high
     - The accumulator is preloaded by the stored step in the same cycle as every fine-code change.
     - RTL unit bench (overflow and underflow cases) and the co-simulation test. The ramp_step_error row needs the model and is not yet covered.
   * - DR-7
     - A vcm 15 mV off nominal needs a 17.6 ps static phase error, and the tracking path cannot remove it in a 150 ns run.
     - medium
     - The loop bench finds its presets with its own ring runs at the bias cell's vcm and the deck's loads, within 1.5 MHz, and runs for 200 ns.
     - Loop bench, rows lock_typical and lock.
   * - DR-8
     - Two counts of 1024 cycles fix a 120 MHz span to 9.6%, not 5%, and four binary legs on a base cannot span 4:1 in steps of 15%.
     - low
     - The wider integral span brings the unit to 6%, the pump reference comes from a resistor of R's kind, and the trim spans 3:1 in steps of at most 17%.
     - The pump bench prints the trim ratio and its largest step. The bandwidth rows need the model and are not yet covered.
   * - R2-1
     - The budget allowed 4.75 to 6.85 GHz at each corner's own temperature and 6% drift at fixed codes. Locked at 6.5 GHz and ramped to the other end of the range, a ring that slows by 6% tops out at 6.44 GHz, and one that speeds up by 6% bottoms out at 5.04 GHz, while the range rows still pass.
     - high
     - The coarse bands now reach 3.46 to 10.41 GHz at tt, 2.49 to 7.60 GHz at slow and 4.66 to 14.12 GHz at fast (vco bench), well past 4.65 to 7.0 GHz. The drift at fixed codes is larger than the case assumed, 10 to 21% against 6%, which exceeds the fine range, so a ramp cannot be tracked by fine steps alone.
     - Still open. The vco bench prints the drift (drift_pct), and it stands on the pending list. The ramps at N = 20 and N = 26 need the model.
   * - R2-2
     - In 200 ns at KI = 2^-10 the accumulator moves 0.05 code, so the loop run passes with the integral path's sign reversed, and so does the 20% agreement row.
     - high
     - The loop bench runs at KI = 2^-4 with the accumulator preset two codes slow of the lock point that its own runs found. A reversed sign then runs the accumulator away from lock and misses the lock row. The bench prints the accumulator at the start, at the end and at the lock point.
     - Loop bench (lock_typical, lock). A run with the sign reversed in a copy has not been made.
   * - R2-3
     - Gain trim starting from an accumulator near code 10 needs a shift of 12.5 codes toward zero. The accumulator pins and the pump is set 25% high, or the band steps and the reading is wrong by 31 codes.
     - high
     - Gain trim chooses the measured fine band that leaves room for the shift, holds band stepping during the measurement, and repeats in the other band if the accumulator pins.
     - Not built yet. The rule is in the logic's design note, and the case stands on the pending list.
   * - R2-4
     - The fine step between codes 7 and 8 switches eight units against seven. An eight-unit element 1% light gives a step 2.5 codes off the stored one, and the proportional path then holds 8 MHz with about 33 ps of phase error, against 25 ps.
     - medium
     - Every fine step that a ramp can cross is measured on transistors in integral codes, those steps are used in the model's ramps, and a carry that misses the limit gets a stored step of its own.
     - Not built yet. The vco bench measures only the overlap across fine 7 to 8 in the chosen coarse codes. The rule is in the logic's design note, and the case stands on the pending list.
   * - R2-5
     - A terminal count decoded for one /2 cycle keeps fdiv high for 308 ps. With the ring 80 MHz fast after the fine search, the reference edge samples fdiv after it has fallen, the BBPD reports late, and the accumulator runs the wrong way.
     - high
     - The modulus counter keeps fdiv high for M/2 clocks of the /2 output (rounded down), so fdiv has about half its period high at every ratio.
     - Divider bench, duty_error_pct (4.4% at worst, at M = 11). The model's BBPD, which must sample the fdiv level, is not built yet.
