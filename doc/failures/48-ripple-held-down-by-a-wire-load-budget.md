# 48 Ripple figure held down by the squarer's wire-load budget

With the squarer simulated as its extracted layout, the whole circuit's period deviation under 30 mV of 1 MHz ripple at ff read 29.31 ns, and 21.11 ns at 200 mV of gate amplitude, where the schematic had read 18.41 ns and 12.10 ns. Both stay far inside the 100 ns limit, but the rise was not expected from a layout whose duty cycle and supply current read as the schematic's.

Runs of the ripple bench at ff with the new schematic and the extracted core show where the rise comes from. The table below gives each case.

| Squarer netlist | Period deviation (ns) | At 200 mV (ns) |
|---|---|---|
| Schematic with its five wire loads | 18.34 | 12.86 |
| Schematic without wire loads | 23.31 | 21.09 |
| Schematic with 5 fF on CLK only | 23.25 | 21.15 |
| Schematic with 4 fF on PBIAS and NBIAS only | 22.57 | 20.42 |
| Schematic with 2 fF on TAIL only | 23.03 | 20.64 |
| Schematic with 2 fF from COMPARE to VSS only | 19.53 | 13.54 |
| Extracted layout | 29.31 | 21.11 |
| Extracted layout, COMPARE's 0.53 fF to VDD moved to VSS | 27.08 | 19.49 |

The budgeted 2 fF from COMPARE to VSS filtered the ripple that reaches the high-impedance COMPARE node. The drawn COMPARE carries 3.0 fF, but only 1.55 fF of it goes to VSS, with 0.53 fF to VDD and 0.52 fF to SHARP, so it filters less. The schematic's figure therefore rested on a load that the drawn cell does not have. A capacitor from COMPARE to VSS would bring the figure back at a cost of about 0.23 points of duty cycle per fF, from the figures of failure note 47, a design choice that is left open while the row holds more than 70 ns of margin.
