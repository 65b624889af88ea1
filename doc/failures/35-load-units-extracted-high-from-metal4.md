# 35 Load units extracted 4.4 % high from metal4 over metal3

The kit's generator draws cap_mim_m3_1 with metal4 over the whole top plate and via3 under all of it. Magic keeps the MIM top plate on a plane of its own, so it sees nothing between that metal4 and the metal3 bottom plate and adds their area and fringe capacitance to every unit, 60.7 fF on a 30 x 23 um unit, 4.4 % above the kit's area and perimeter value. On silicon the top plate screens the bottom plate from the metal4, so that capacitance is not there. The units had been shrunk from 25 um to 23 um to meet Magic's figure (Load capacitors extracted seven percent above the schematic), which would have left the real C1 and C2 about 4 % under what the design asks.

Each top plate is now contacted through one column of via3 under a 0.33 um metal4 strap, which the generator draws at a contact coverage of 1 %, with via4 on a pad at the strap's outer end. Left the whole plate long, that strap still added 5.2 fF in Magic, and one unit read 0.52 % above the kit's value at ff, so the strap is cut back to the 4 um next to its pad. The units are 30 x 24.82 um, sized from the kit's area and perimeter value so that C1 is 4.55 pF with the tracks. The single unit xo_loadcap_unit, drawn like the array's units, adds 1.85 fF and reads 0.02 %, 0.09 % and 0.26 % above the kit's value at tt, ss and ff (row unit_error, at most 0.5 %). Of the 0.26 % at ff, 0.12 % is the difference between the continuous model that the benches simulate and the kit's area and perimeter form.
