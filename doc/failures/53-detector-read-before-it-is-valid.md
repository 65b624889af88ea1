# 53 Detector read before it is valid

The detector bench and the calibration's mismatch set enabled the detector at 50 us and read AMP_OK at zero swing and started the threshold ramp at 2 ms. With PB bypassed by 3.3 pF, the drawn detector is valid 2.2 ms to 3.3 ms after the enable, so at ss 10 of the 30 mismatch samples still read high at zero swing at 2 ms. At ff the ramp met a detector still settling, its rising crossing lagged more than its falling one, and the steady swing 5 mV under the ramp's threshold read high.

Both runs now read AMP_OK at zero swing at 4.9 ms and start the ramp at 5 ms, just after the search's first reading at the shortest wait, 4.82 ms after the enable. The enable itself stays covered by the valid-time row, at most 3.8 ms.
