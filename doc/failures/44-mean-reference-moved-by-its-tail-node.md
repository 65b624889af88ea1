# 44 Mean reference moved by its tail node and its bias

The design review of the cells still to be drawn (findings P1 to P3) put femtofarads of wiring on copies of the detector and found the mean error moving by more than its whole 5 mV budget. The detector bench, given parameters for each parasitic, reproduced it on the schematic of commit c5aabe4 at 500 mV of swing: 5 fF from TA to ground moved the mean error by -7.9 mV at tt, -14.4 mV at ss and -4.3 mV at ff, 0.5 fF from XI to PB by -3.6 mV at tt, and a clock in step with the XI crossings, coupled by 0.2 fF into PB and 1 fF into DBIAS, by +3.3 mV at tt and the threshold by -2.0 mV to -2.7 mV.

The first transconductor's tail node follows the XI valley, and at 1.4 nA the charge that its capacitance takes as XI rises through the mean was a large part of the tail current near each crossing. PB, at about 10 MOhm, sets every PMOS source of the cell, so any charge coupled into it moves the tail in step with XI, which the saturated pair turns into mean error at about pi/4 of the amplitude per unit of relative current.

The first tail is now six 1/8 units, about 8.5 nA at tt, with CA raised from 31 x 31 to 40 x 40 um to hold XM's ripple. PB is bypassed to VDD by a 40 x 40 um MIM (3.3 pF) and DBIAS to VSS by a 20 x 20 um MIM (0.8 pF). The comparator's tail and second-stage sink were lengthened to fund the first tail within the 30 nA current row. The schematic carries TA's 5 fF budget as a wire load. The README's detector section gives the sensitivities after the change.
