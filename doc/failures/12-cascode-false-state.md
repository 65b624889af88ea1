# 12 Standard-threshold cascode gave a false low state

M2C, the cascode on the degenerated device, was first a standard-threshold nfet biased from the LVT diode M1C. At low current its gate drive was below that of M1C by the threshold difference, so it limited the right branch to a tenth of the left one. The loop gain at low current fell below one and the transient settled in a leakage state with 0.2 nA of unit current. M2C is now an LVT device matched to M1C, so below the operating point the loop gain is well above one.
