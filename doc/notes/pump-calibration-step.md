# Charge pump: calibration step too small to read

Gain trim closes the loop, turns on pump_cal and reads how far the accumulator moves once the BBPD is balanced again. vprop then sits I_cal x R higher, and the shift in integral codes gives Kvco_p x I_cal x R in Hz.

## Cause

pump_cal added a quarter of one DAC fin's current, 0.63 uA at tt. That is 21 mV on vprop, about 9 MHz, 1.7 integral codes. A 17% trim step then needs the shift read to about 0.14 code, which the accumulator's limit cycle of a few sixteenths of a code does not allow without long averaging.

## Fix

The output device of the calibration mirror now has four fins, as its diode has, so pump_cal adds one DAC fin's current. It follows the pump's reference current, so I_cal x R is the same at every corner. At vprop 0.43 V the output device still has more than 0.2 V across it at the slow corner.

| Figure (pump bench at commit 8993854, schematic) | tt | slow | fast |
|---|---|---|---|
| cal_ua | 2.39 | 1.95 | 3.05 |
| cal_step_mv (cal_ua times R) | 81.4 | 79.6 | 83.1 |
| cal_codes (static Kvco_p from ring runs, times the step, over the unit) | 7.76 | 6.46 | 9.86 |

The step is 80 to 83 mV against about 200 mV from vcm to the top of the tuning range, and six to ten codes of the 64-code integral span. A 17% trim step is then about one integral code or more.
