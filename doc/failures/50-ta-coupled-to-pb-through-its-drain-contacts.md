# 50 TA coupled to PB through its drain contacts

The first drawing of xo_detector stacked three two-finger MTA devices under the MIA and MFA pair, with every drain contact on one column and the contacts joined by a metal2 column. Each drain contact sat between two PB gate fingers, and the metal2 column ran through the gaps between the PB gate contacts. The extraction read 0.99 fF from TA to PB against the budget of 0.5 fF (design review P2). An extraction without the column gave 0.18 fF for each contact, so the six gate flanks that face a drain contact with the kit's metal1 on it gave about 0.54 fF before any wire.

The six MTA units now stand in three rows of two, their drains facing a metal1 TA column between the rows. Each drain contact is drawn without metal1 (the kit generator's viasrc and viadrn set to 0) and reaches the column on locali, and the column keeps 0.95 um from the PB gate contacts between two VDD shields. The extraction reads 0.335 fF from TA to PB and 2.54 fF on TA in all (budget 5 fF).
