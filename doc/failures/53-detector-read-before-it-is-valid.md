# 53 Detector read before it is valid

The detector bench and the calibration's mismatch set enabled the detector at 50 us and read AMP_OK at zero swing and started the threshold ramp at 2 ms. With PB bypassed by 3.3 pF, the drawn detector is valid 2.2 ms to 3.3 ms after the enable, so at ss 10 of the 30 mismatch samples still read high at zero swing at 2 ms. At ff the ramp met a detector still settling, its rising crossing lagged more than its falling one, and the steady swing 5 mV under the ramp's threshold read high.

Both runs now read AMP_OK at zero swing at 4.9 ms and start the ramp at 5 ms, just after the search's first reading at the shortest wait, 4.82 ms after the enable. The enable itself stays covered by the valid-time row, at most 3.8 ms.

Read that late, the ramp still disagreed with a steady swing at ff. With the comparator's tail at 1.5 nA, the drawn detector lags the 62.5 mV/ms ramp by about 33 mV on the rise and 27 mV on the fall at ff, so the mean of the two crossings, 358.9 mV, lay 5.6 mV above the 353.3 mV that a ramp at 2 mV/ms gives, and the steady swing 5 mV under 358.9 mV read high. The detector bench now takes its threshold from that slow ramp, run from 10 mV under the first ramp's figure to 10 mV over it and back, and places the level, hold and enable runs about it.
