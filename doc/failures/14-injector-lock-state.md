# 14 Start-up injector held the reference in a second state

The injector first connected PBIAS to NCAS through the enable switch and the injector device. At ss, 1.62 V and 0 °C, the zin bench read an Rneg of about 50 Ω at codes 7, 8 and 10 to 14, and the supply shift printed −39.8 ppm. An operating point forced from low pin voltages showed the cause. With the injector on, PBIAS and NCAS were one node, and the reference found a balance at 0.2 nA in M1 and 3 nA in M2. The wake detector read asleep there, so the injector stayed on, AWAKE stayed low and the core had no bias. The ac analysis landed in this state or in the working one depending on the solver's history.

The injector now pulls PBIAS to VSS. While it conducts, every PBIAS mirror carries far more than the nominal current and the wake detector reads awake, so the injector cannot hold a state of its own. Operating points forced from four different starting guesses at ss all reach the working state, and the zin bench at ss prints −0.39 ppm. The reference wakes in 11 µs to 12 µs at all three corners (signoff sim, reference_start, schematic).
