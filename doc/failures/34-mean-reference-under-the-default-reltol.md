# 34 Mean reference error set by the simulator's tolerance

## 1 Cause

The mean reference settles where the nA pulses of its first stage balance over each cycle, so its error against the XI mean depends on how exactly the transient integrates those pulses. At 500 mV of swing at tt the same circuit read +0.2 mV with the default reltol and 1 us steps, −3.6 mV with 0.25 us steps, −3.6 mV with Gear integration, and +1.4 mV with reltol 1e-4, against +1.4 mV with reltol 1e-5 and 0.5 us steps. Within one run the reading also wandered by about 1 mV from one millisecond to the next.

## 2 Fix

The detector bench and the dynamics run of the calibration set reltol to 1e-4 after each reset and keep trapezoidal integration with 1 us steps, which reads within 0.4 mV of the run at reltol 1e-5 and 0.5 us steps. Steps of 2 us read 2.4 mV low and are not used for the mean. The threshold ramp keeps the default reltol and its 2 us steps in the mismatch set, because its nominal threshold reads within 0.1 mV of the bench's.
