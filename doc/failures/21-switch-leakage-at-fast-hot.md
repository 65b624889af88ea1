# 21 Leakage of the minimum-length switches at ff and 70 °C

## 1 Cause

The enable inverter, the switches that hold the bias lines while disabled and the two short output inverters were drawn at L = 0.15 um. At ff and 70 °C their subthreshold leakage drew 21 nA with EN low and added about 22 nA to the running current. The PMOS switch on PBIAS and the NMOS switch on COMPARE also leak into high-impedance nodes while the squarer runs.

## 2 Fix

These devices are drawn at L = 0.5 um. With EN low the supply current at ff and 70 °C is now 0.05 nA, and the running current there fell from 86 nA to 64 nA at the operating point. Their edges still take only nanoseconds, since each drives one small gate.
