# 43 Injector probed by device name

The reference_start bench read the start-up injection as the drain current of MS1, probed by its device path in each instance of xo_bias. The extracted netlist renumbers the devices, so once xo_bias was simulated from its layout the probe named no vector, and the bench failed with an invalid expression instead of printing inject_na.

The bench now places a copy of MS1 of the same size, whose drain and gate follow the cell's ST1 and SENSEB through ideal voltage followers, and reads the injection as the copy's channel current. ST1 and SENSEB are labelled in the layout, so the extracted netlist keeps both names. On the schematic the copy reads 8.2563e-5 nA at tt, the same as the probe of MS1 itself.
