# 47 Squarer duty cycle moved by the wiring of COMPARE and SHARP

The first layout of xo_squarer passed DRC and LVS, but its own bench read a duty cycle of 54.10 % at 200 mV of swing at tt, where the schematic had read 52.06 %, and the supply current rose from 45.4 nA to 50.7 nA. Magic extracted 7.9 fF on COMPARE and 9.6 fF on SHARP, where the schematic had budgeted 2 fF on COMPARE and nothing on SHARP. Both nodes are slewed by a few nA, and SHARP's pull-down is twice its pull-up, so their load delays one clock edge more than the other. The schematic with only these two loads added read 54.53 % (COMPARE alone 53.36 %, SHARP alone 52.80 %), which accounts for the whole shift.

The loads came from the floor plan. Every PMOS gate was contacted on the far side of the PMOS row and every NMOS gate on the far side of the NMOS row, so COMPARE, which drives MIP and MIN, ran on metal3 across both rows, and MSN's 8 um width made every NMOS gate wire 8 um longer. MIP and MIN are now turned over, with their gates contacted towards the channel between the rows, so COMPARE stays in that channel. MSP, MSN and MN1 are drawn in two fingers, and COMPARE and SHARP take the inner tracks. The extracted loads fell to 3.0 fF on COMPARE and 6.8 fF on SHARP, and the bench reads 51.81 % at 200 mV and 44.5 nA at tt, against 51.53 % and 44.3 nA for the schematic without its wire loads.
