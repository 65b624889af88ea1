# 36 XI and XO coupled through crossing tracks

The first drawing of xo_loadcap fed each row of units from an XI bus on the left and an XO bus on the right, with one metal5 track of each pin across the whole row. In the rows where C1 does not sit at the end nearest its bus, the XI track crossed C2 units and the XO track crossed C1 units, each over the metal4 that covered the other pin's top plate. The extraction read 47.8 fF from XI to XO, which adds to the crystal's shunt capacitance and lowers the negative resistance.

The tracks now run in channels between the units. XI runs in the channel above row 1 to the column gap beside the centre unit, where it steps up to the channel above row 2, and serves each C1 unit through a short stub over its own plate. That path splits the C2 units into two corners, which XO joins around the dummy ring. No track crosses a plate of the other pin, and Magic extracts no capacitance from XI to XO (row xi_xo_coupling, at most 5 fF). With the resized units, rneg_max_code reads 670.6, 583.9 and 755.1 kOhm at tt, ss and ff against 665.9, 587.1 and 739.6 kOhm before, and rneg_floor_code reads 150.3, 126.7 and 180.4 kOhm against 151.8, 129.1 and 180.3 kOhm (signoff sim, zin).
