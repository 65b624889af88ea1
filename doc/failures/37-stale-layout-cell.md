# 37 Stale DAC layout drawn over

The first layout of xo_dac with a shorter source device failed LVS with VDD shorted to PBIAS, EN and IOUT. The layout script starts with `load xo_dac`, and Magic runs it in the same build folder each time, so it read the xo_dac.mag of the previous run and drew the new array over the old one. Devices of the old length sat beside the new ones and their contacts touched the new wires. The same length drawn again had hidden the fault, since every old shape lay under a new one.

The script now deletes xo_dac.mag before it loads the cell, so each run draws into an empty cell. The xo_pierce and xo_loadcap scripts already did so.
