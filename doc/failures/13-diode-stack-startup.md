# 13 Diode-stack start-up too weak

A start-up of an enable switch and two diode-connected nfets from PBIAS to NCAS held its injection under 1 nA once awake, but asleep the three devices, lifted by body effect, passed only picoamperes. The switch leakage on PBIAS won and the reference stayed asleep for the whole 1 ms run. The injector is now a single nfet gated by the inverted wake-detector output, in series with the enable switch. It injects strongly while asleep and is cut off with its gate at VSS once awake.
