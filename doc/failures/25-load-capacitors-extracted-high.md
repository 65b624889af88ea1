# 25 Load capacitors extracted seven percent above the schematic

The first drawing of xo_loadcap used the schematic's 30 x 25 um MIM units. The extraction read C1 = 4.905 pF and C2 = 9.668 pF at tt against 4.55 pF and 9.1 pF, because the met5 plate wiring adds about 0.2 pF per pin and Magic adds the met4 to met3 coupling over each unit. With the extracted DAC and load capacitors, the negative resistance at the floor code fell from 83 kOhm to 76.4 kOhm at ss, 1.4 kOhm above its 75 kOhm row, and code 15 fell to 546 kOhm.

The units are now 30 x 23 um in the schematic and in the layout script, so the drawn cell meets the design's pin capacitances (C1 = 4.52 pF and C2 = 8.91 pF extracted at tt). The floor code reads 84.1 kOhm and code 15 reads 587 kOhm at ss on the extracted core (signoff sim, zin).
