# 24 Detector output decided by mismatch at zero swing

The detector's five-transistor comparator pulls OUT down only to its tail voltage, about 0.5 V, when the amplitude is small. The stage after it was a current-starved CMOS inverter on PB and DBIAS whose NMOS saw only 0.5 V at its gate and whose PMOS and NMOS sources carried equal currents, so it had no defined switching point at that level. With the detector enabled and XI still, AMP_OK ended high in one of 30 fixed-seed mismatch samples at tt in the detector bench (sample 22, XI at 0.2 V), and five more samples tripped between 150 mV and 270 mV. A detector stuck high walks the search to the floor code.

The second stage is now a PMOS common-source stage MIP (0.42/4) on OUT, fed from a two-unit source MSP on PB (4.2 nA) and loaded by the one-unit sink MSN on DBIAS (2.1 nA). It trips with OUT about 0.5 V below VDD, which is far from both comparator levels, and O1 swings rail to rail. In the detector bench every one of 30 samples reads low at zero swing and high at 500 mV at tt, ss and ff, and the threshold's sigma is 4.9 mV to 5.7 mV (signoff sim, detector, schematic).
