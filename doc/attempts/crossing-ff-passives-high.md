# Code 15 at fast devices with high passives

At the crossing of fast devices with high resistors and capacitors, 1.98 V and 70 °C, the negative resistance at code 15 reads 497.7 kOhm on the extracted core, short of the 500 kOhm (10 Rs) of its row. The high resistors cut the reference current, the high MIM capacitors raise the crystal's need, and at 70 °C M0's transconductance per ampere is lowest. Over 30 mismatch samples at that crossing the worst sample reads 453.2 kOhm. The runs below are `signoff sim` of the zin bench alone at that crossing, added as a corner of its own, on copies of the working tree of commit c89cb53.

The attempts are listed in the following table.

| Attempt | Change | Code 15, nominal | Code 15, worst of 30 samples | Adopted |
|---|---|---|---|---|
| 0 | none | 497.7 kOhm | 453.2 kOhm | |
| 1 | reference resistor segments L 430 um to 410 um | 517.6 kOhm | 472.4 kOhm | no |
| 2 | reference resistor segments L 430 um to 380 um | 549.7 kOhm | 504.0 kOhm | no |

Attempt 2 holds the crossing under mismatch. It raises every bias current of the IP by about 13 %, so it moves the DAC, the detector, the squarer and the held amplitude of every code, and every row and the crossings record must be run again with it. It is not part of this revision, and the crossing stays on the pending list.
