# 11 Enable switch leakage across the supply

With minimum-length (0.15 um) enable switches on PBIAS, NBIAS and DBIAS, the off-state drain leakage of the PBIAS pull-up rose with VDD and fed the PBIAS node. The PBIAS unit current fell by 2.2 % from 1.62 V to 1.98 V at tt, and at ff and 70 C the reference dropped to its zero-current state during a supply sweep. The switches, the detector pull-down and the inverter devices are now L = 1 um, and the unit current moves by less than 0.05 % across the supply at every corner.
