# 31 Start-up record with the search never reset

The first start-up record from a 1 mV kick at ss stayed at code 0 and the crystal decayed. The model deck held reset_n low from time zero and released it at 10 us, but Verilator sees no falling edge in a level held from time zero, so the asynchronous reset never ran and the search's flops kept their zero start. The calibrations started at 500 mV, where clock edges during the reset cleared the flops, so they hid the fault.

The model deck now holds reset_n high for 1 us and pulls it low before the release, as the transistor run does by pulsing EN, so the search starts at code 15 with no clock.
