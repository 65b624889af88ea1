# Code 15 at fast devices with high passives

At the crossing of fast devices with high resistors and capacitors, 1.98 V and 70 °C, the negative resistance at code 15 reads 497.7 kOhm on the extracted core, short of the 500 kOhm (10 Rs) of its row. The high resistors cut the reference current, the high MIM capacitors raise the crystal's need, and at 70 °C M0's transconductance per ampere is lowest. Over 30 mismatch samples at that crossing the worst sample reads 453.2 kOhm.

Each run is `signoff sim` of the zin bench alone at that crossing, added as a corner of its own to a configuration that includes signoff/xo.toml, with `--corner ff_passives_high` and the 30 fixed-seed samples of the mismatch rows. Attempts 1 and 2 ran on copies of the working tree of commit c89cb53. Attempts 3 to 5 ran on commit 84bebba with the length of the DAC unit's source device (MA, W 1 µm) changed in the schematic and in the layout script, so the DAC is drawn and extracted at each length, with its column pitch 1.5 µm longer than MA. Attempts 6 and 7 repeat attempts 4 and 5 on commit 1f4b7b0, where the load array is redrawn with no XI to XO coupling and with its units sized for the kit's value.

The attempts are listed in the following table.

| Attempt | Change | Code 15, nominal | Code 15, worst of 30 samples | Run | Adopted |
|---|---|---|---|---|---|
| 0 | none | 497.7 kOhm | 453.2 kOhm | c89cb53 | |
| 1 | reference resistor segments L 430 um to 410 um | 517.6 kOhm | 472.4 kOhm | c89cb53 | no |
| 2 | reference resistor segments L 430 um to 380 um | 549.7 kOhm | 504.0 kOhm | c89cb53 | no |
| 3 | DAC source device L 3 um to 2.6 um | 554.1 kOhm | 502.5 kOhm | 84bebba | no |
| 4 | DAC source device L 3 um to 2.4 um | 586.1 kOhm | 533.8 kOhm | 84bebba | no |
| 5 | DAC source device L 3 um to 2.3 um | 603.1 kOhm | 552.8 kOhm | 84bebba | yes |
| 6 | as 4, redrawn load array | 583.0 kOhm | 529.3 kOhm | 1f4b7b0 | no |
| 7 | as 5, redrawn load array | 600.4 kOhm | 548.5 kOhm | 1f4b7b0 | yes |

Attempt 2 holds the crossing under mismatch, but it raises every bias current of the IP by about 13 % and moves the DAC, the detector, the squarer and the held amplitude of every code. The DAC unit's length moves the DAC current alone and leaves the reference as it is.

The target is at least 525 kOhm in the worst of 30 samples, 5 % above the row. Attempt 4 meets it by 8.8 kOhm, which the redrawn load array would take back if it lowers the negative resistance by the 3 % to 4 % that the design review expects in its item V3. Attempt 5 is adopted for that margin. It raises the DAC current at every code by 24 % at tt, from 155.7 nA to 193.7 nA at code 15 and from 51.9 nA to 64.6 nA at code 5 (the dac bench, `signoff sim signoff/xo.toml dac --corner tt --samples 0`).

The redrawn load array lowers code 15 at the crossing by less than 1 % (attempts 6 and 7), so attempt 4 would hold the target by 4.3 kOhm and attempt 5 holds it by 23.5 kOhm.
