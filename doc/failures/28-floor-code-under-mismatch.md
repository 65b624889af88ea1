# 28 Floor code 2 short of its margin under mismatch

The search never goes below its floor code, which must keep 1.5 Rs (75 kOhm) of negative resistance so that the crystal clock, the logic's only clock, cannot stop. On the extracted core the floor code 2 read 84 kOhm at ss and at least 84.0 kOhm over 30 mismatch samples at tt, but at the crossing of ss devices with 1.98 V and 70 °C one of 5 mismatch samples read 71.8 kOhm (make crossings). The floor code carries only two DAC units, so its current spreads most under mismatch.

The floor code is now 3 in the search logic, its testbench, the run check and the zin and dac benches. It reads 129 kOhm at ss and at least 127.7 kOhm over 30 samples at tt (CI run of commit be7c721), and at least 88.8 kOhm at every crossing.
