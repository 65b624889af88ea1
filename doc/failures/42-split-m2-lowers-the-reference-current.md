# 42 Reference current 15 % low with M2 split into units

M2 of xo_bias was one W 16 L 4 device. For the common-centroid layout it was split into 16 W 1 L 4 units, the same unit as M1, and the resistor string was cut into 100 segments of L 43 of the same total length. The PBIAS unit current of the reference_loop bench at tt then fell from 8.547 nA to 7.234 nA. The kit's W 1 devices carry less current per width than the W 16 device, so the old M2 gave more than 16 times M1's current at equal gate voltage and a larger voltage across the resistor than UT ln 8. The extra segment heads add about 2 % to the resistance, which accounts for a small part of the fall.

The string is now 160 segments of L 22.42, 3587 um in all, drawn across the cell's width, which gives 8.548 nA at tt on the schematic and extracted. With M1 and M2 made of one unit the ratio is exactly 16, so the current follows UT over R more closely, and its spread over the corners grows. The unit current is 7.157 nA at ss and 10.83 nA at ff, where the single W 16 device gave 7.673 nA and 10.10 nA. At ss this is 0.84 of tt, within the 0.8 that the architecture's signal budget assumes.
