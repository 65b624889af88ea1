# 30 Detector mismatch set without mismatch

The calibration runs the detector's own 30-sample mismatch set for its threshold sigma. The first version followed the corner's header with `.param MC_MM_SWITCH=1` and a new `.option seed`, and all 30 samples gave the same threshold, so the sigma read 1e-13 mV. ngspice keeps the first of two `.param` lines of one name, so the header's switch, which is off, held.

Each sample's deck now carries the header with its own switch and seed lines replaced, and the command fails unless the header holds exactly one of each. Seeds 1 and 2 at tt then give 309.9 mV and 298.8 mV.
