# 41 Run bench reset pulsed before AWAKE

A run of the whole circuit from a smaller start, 250 mV of gate amplitude at tt, held code 0 from the start and the crystal decayed. The bench pulsed EN low from 5 us to 10 us, while the reference's AWAKE was still low, so reset_n, which the analog top gates with both, was low from time zero and gave the co-simulated search no falling edge. Verilator then keeps the flops' zero start, as in note 31. At the bench's usual 450 mV start a clock edge falls inside the reset and clears the flops, which hid the fault.

EN is now pulsed low from 40 us to 45 us, after AWAKE has risen at every corner, so the asynchronous reset runs whatever the start amplitude.
