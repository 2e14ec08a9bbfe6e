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
