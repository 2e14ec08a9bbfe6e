# anktune datasheet

anktune multiplies a 250 MHz reference by N = 2M (M = 10 to 13) to clock a half-rate transmitter at 5.0, 5.5, 6.0 or 6.5 GHz. It is a hybrid loop. A tri-state PFD and a trimmed charge pump hold the phase through a resistor and C2 on vprop, which tunes the split varactors of the ring. A bang-bang detector drives a digital accumulator, whose integer part switches a 64-unit varactor bank and whose fraction is dithered by a first-order sigma-delta. When the accumulator leaves its range the fine band steps and the accumulator is preloaded by the stored band step in the same cycle.

All figures below come from simulations of the schematic netlists in ngspice, on the kit's predictive models. Nothing is drawn on this kit, so every local net carries an estimated 0.15 fF of wire load instead of extracted parasitics.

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
| bb_late | out | 1 when the divided clock lags the reference |
| coarse[2:0], fine[3:0], integ[63:0] | in | leg, fine bank and integral bank codes, active high |
| icp[3:0], pump_en, pump_cal | in | pump trim, enable, calibration current |
| ratio[1:0], div_rst | in | M - 10, divider reset |

## Blocks

| Block | Transistors | Notes |
|---|---|---|
| ring_vco (ring_stage, var_unit, varactor_split) | 145 | three stages, legs 1, 2, 4; fine bank 16 to 128 fins a node; 64 integral units of 2 fins, unit k on node k mod 3; split varactors tuned from 0.476 of vprop |
| out_buffer | 8 | four inverters, non-inverting |
| div2 | 18 | TSPC toggle stage with its tap buffer |
| divmod | 90 | TSPC Johnson counter, fdiv high for M/2 clocks |
| pfd | 30 | dynamic flip-flops with keepers, NAND reset |
| charge_pump | 37 | binary DAC of 6 + code units, R = 34 kOhm, C2 = 100 fF |
| bbpd | 21 | StrongARM latch and NAND SR latch |
| bias | 18 | threshold-difference reference, vcm shunt regulator, start-up |
| reference buffer | 12 | kit inverters INVx2 and INVx4 |
| whole loop deck | 379 | |

## Block figures

From the benches in the signoff run of commit bc5fb50 in CI (schematic).

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| Bands at 6.0 GHz (coarse/fine) | 3/8 | 6/6 | 0/4 | vco |
| Fine step (%) | 2.03 | 2.09 | 2.48 | vco |
| Integral unit (MHz) | 4.94 | 5.13 | 5.90 | vco |
| Ring power at 6 GHz (mW) | 0.155 | 0.121 | 0.179 | vco |
| Slower 20/80 edge into 50 fF (ps) | 13.8 | 21.1 | 9.8 | vco |
| fdiv duty error, worst ratio (%) | 4.30 | 4.15 | 4.38 | div |
| Highest counting input (GHz) | 20.7 | 15.2 | 28.0 | div |
| Pump current at trim 8 (uA) | 70.8 | 57.0 | 90.7 | pump |
| Up/down mismatch, 0.15 to 0.55 V (%) | 1.65 | 4.95 | 1.91 | pump |
| Trim span, largest step (%) | 3.27:1, 15.8 | 3.09:1, 13.8 | 3.32:1, 15.9 | pump |
| vcm (V) | 0.351 | 0.345 | 0.355 | pump |
| PFD reset pulse (ps) | 36.9 | 55.4 | 25.7 | pump |
| Static offset of PFD against BBPD, worst seed (ps) | 0.55 | 0.78 | 0.47 | pump |
| BBPD offset, 3 sigma over 8 seeds (ps) | 0.76 | 1.26 | 0.71 | pump |

The pump current scales with 1/res_scale, so Icp x R, and with it the proportional gain, is the same at every corner. The fine step, the integral unit and the drift at fixed codes miss their budgets, and the BBPD offset misses its 1 ps at slow. These stand on the pending list.

The whole loop at tt draws 0.56 mW, far below the 14.2 mW budget, because the ring was sized for range and gain only. Its phase noise is not estimated yet.

## Logic

The register map, ports and the parts not yet built are in doc/notes/logic-control.md. Only manual mode runs in this release. Band, trim, step and accumulator are preset, and the integral path tracks from there.
