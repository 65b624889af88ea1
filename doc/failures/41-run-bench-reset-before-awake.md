# 41 Co-simulated search not reset from a small start

A run of the whole circuit from a smaller start, 250 mV of gate amplitude at tt (`signoff sim` of the run bench with amplitude=0.25), held code 0 from the start and the crystal decayed. The bench pulsed EN low from 5 us to 10 us, while the reference's AWAKE was still low, so reset_n, which the analog top gates with both, was low from time zero and gave the co-simulated search no falling edge, as in note 31. At the bench's usual 450 mV start the clock runs during the reset and its edges clear the flops, which hid the fault.

EN is now pulsed low from 40 us to 45 us, after AWAKE has risen. The runs at tt, ss and ff from 450 mV still walk from 15 to 3. From 250 mV the reset synchroniser now sees the falling edge, since DET_EN falls at 40 us and rises two clock edges after the release, but the code still reads 0. The state flops take their asynchronous reset from the synchroniser's output, and in this run the Verilator model did not load code 15 on that output's fall, while the squarer's first clock edges after the release were runts. The cause is not settled, and the case is not in CI. The RTL testbench in Icarus resets the same flops from that output without a clock.
