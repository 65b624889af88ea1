# 33 Mean reference pulled down by the first stage's tail node

## 1 Cause

With the stacked mirror of the failure Mean reference error that moves with the XI mean and a 2/4 input pair, the mean reference read −4.1 mV against the XI mean at ss with 500 mV of swing, against −1.4 mV at 350 mV and +0.5 mV at 200 mV. The static currents of the first stage matched within 0.01 %, so the error came from its dynamics. The tail node follows the XI valley down until the XI input device enters triode against the mirror diode, and then that device is driven into inversion by the rest of the valley. The charge that the tail node and that device's channel return as XI rises is drawn from the 1 nA tail, and part of it is drawn after XI has crossed XA, where it is missing from the pull-up. The loss grows with the depth of the valley.

## 2 Fix

The input pair of the first stage is now 1/4, which halves the gate and channel charge. The error at 500 mV of swing reads −0.08 mV at ss, +0.35 mV at tt and +0.23 mV at ff in the detector bench. The smaller pair raises its offset to about 4 mV sigma. Over 30 mismatch samples the threshold's sigma reads 5.8 mV at tt and 5.6 mV at ss, against a limit of 10 mV.
