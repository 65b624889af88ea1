# 10 PBIAS diode sized by width

The first PBIAS diode was one pfet_01v8 of W = 1.75 um, L = 4 um, meant to carry 1.75 times the unit current. In the kit's model the pfet current at fixed gate voltage does not grow with W between 0.42 um and 2 um (a W = 1 um device carries more than a W = 1.75 um one), so the W = 1 um unit read 21 nA instead of 8.5 nA. The diode is now two W = 1 um, L = 4 um units in parallel, and the NBIAS and DBIAS diodes are single units, so each output matches its unit by construction.
