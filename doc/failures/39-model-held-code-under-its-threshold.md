# 39 Model held a code under its own threshold

The first calibration with the fast mean reference held code 5 at ff with the detector offset at -3 sigma, with a steady amplitude of 337.0 mV against a threshold of 338.9 mV at that offset, a held margin of -1.8 mV. The model's comparator compared the mean less the valley node at each instant with the constant-node drop at the threshold. The valley node droops between valleys, so the instantaneous difference reached the trip level at a lower amplitude than its cycle average does, and the mean's own error of +1.2 mV, which the circuit's measured threshold already contains, lowered it again.

The model's comparator now averages the mean less the valley over 0.5 ms, as the circuit's slow comparator does, and its trip level is the mean's error plus the cycle-averaged valley drop at the threshold, worked out in Python from the model's own follower equation. The follower's slope factor is fitted through the same equation, so that the model's average drop equals the circuit's at the probe swing. The held margin then reads at least 9.3 mV at every corner and both offsets.
