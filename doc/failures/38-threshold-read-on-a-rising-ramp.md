# 38 Detector threshold read on a rising ramp

With the fast mean reference in place, the detector bench read the threshold as the swing at which AMP_OK rose on a ramp of 62.5 mV/ms, 314.3 mV at tt. A steady swing 5 mV below that figure still held AMP_OK high at tt, ss and ff, and the steady level at which AMP_OK changed lay 5 mV to 10 mV under the ramp's figure. The comparator's output node moves on nA and averages the valley node's droop between valleys, so it lags a ramp by a few hundred microseconds. The search reads AMP_OK after a whole interval of a nearly steady amplitude, so the ramp overstated the threshold that the search sees, and the model, which takes its threshold from this run, held codes against a level the circuit does not use.

The threshold run now ramps the swing up to 500 mV and back down at the same rate, and the threshold is the mean of the two crossings (304.5 mV at tt against 314.3 mV and 294.6 mV on the rise and the fall). The bench holds a steady swing 5 mV either side of it, and AMP_OK is high above and low below at every corner (rows detector_level_above and detector_level_below). The 30-sample mismatch set keeps the rising ramp alone for its sigma, since the lag barely differs between samples.
