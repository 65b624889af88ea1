# javel-quartz

javel-quartz is a 32.768 kHz Pierce crystal-oscillator IP for the sleep timer of a low-energy radio, on SKY130 with 1.8 V devices. It runs from 1.62 V to 1.98 V over 0 °C to 70 °C. The core starts at full transconductance, and a search in the logic then lowers the core current one code at a time while the amplitude detector still reads the crystal amplitude as good. The detector's mean reference follows the XI mean within about 1 ms, so each decision rests on the amplitude that the crystal has at the end of the interval. The clock is squared from the difference of the two crystal pins, so supply ripple moves both inputs together and barely moves the crossing.

## 1 Design

The block diagram below shows the signal flow. The leaf cells are xschem schematics under `cells/`, the levels above them are hand-written SPICE under `spice/`, and the search is SystemVerilog under `rtl/`. All six leaf cells are drawn by one short Magic Tcl script per cell under `layout/`, and the sign-off simulates their extracted layouts in every whole-circuit run. A single load unit, xo_loadcap_unit, is drawn like the array's units to hold their extraction to the kit's capacitance value.

```
                 +------------+ PBIAS  +----------------+ IOUT
   EN ---------->|  xo_bias   |------->|  xo_dac 4 bit  |-------------+
                 | beta mult. | NBIAS  +----------------+             |
                 | + start-up |----+          ^ CODE[3:0]             |
                 +------------+    |          |                       v
             AWAKE |    | DBIAS    |   +-------------+  XI  +-----------------+  XO
                   |    v          +-->|  xo_pierce  |------|  crystal (off-  |----+
                   | +--------------+  | M0 + Rfb    |------|  chip, pads)    |    |
           XI -----|>| xo_detector  |  +-------------+  XO  +-----------------+    |
                   | | PMOS valley  |--AMP_OK--+   xo_loadcap: C1 on XI, C2 on XO   |
                   | +--------------+          |                                  |
                   |        ^ DET_EN           v                                  |
                   |  +--------------+   +------------+        +--------------+   |
                   +->|  xo_search   |<--| CLK        |<-------| xo_squarer   |<--+
                      | SystemVerilog|   +------------+        | PMOS inputs  |
                      +--------------+ --> CODE[3:0], DET_EN, SETTLED
```

The cells are listed in the following table.

| Cell | View | Function |
|---|---|---|
| xo_bias | xschem, Magic | Beta-multiplier reference with a res_high_po resistor of 160 equal segments, a start-up that injects only until the wake detector reads awake, and the AWAKE flag |
| xo_dac | xschem, Magic | 4-bit binary-weighted self-cascoded PMOS current DAC, 194 nA at code 15 at tt with 1/2.3 µm source devices, units in one common-centroid array |
| xo_pierce | xschem, Magic | NMOS M0 with a MOS feedback resistor held high by a biased pair, its gate coupled to both pins |
| xo_loadcap | xschem, Magic | C1 on XI and C2 on XO from one array of equal cap_mim_m3_1 units sized for the kit's value, with dummies around it, C2 about twice C1, each pin routed over its own units only |
| xo_loadcap_unit | xschem, Magic | One load unit drawn as in the array, whose extraction is held to the kit's area and perimeter value |
| xo_detector | xschem, Magic | PMOS source-follower valley detector against a mean reference of two transconductor followers with a bypassed bias, five-transistor comparator |
| xo_squarer | xschem, Magic | Self-biased differential squaring amplifier with a cross-coupled PMOS input quad, XI against XO, rail-to-rail CLK |
| xo_core, xo_analog | SPICE | Core with DAC and load capacitors, and the whole analog top with the reset gate |
| xo_search | SystemVerilog, OpenROAD | Start at code 15, descend while AMP_OK, climb until AMP_OK, hold, detector off, SETTLED, floor code 3 held only after 3 s of high readings at the 250 ms and 1 s waits, placed and routed on sky130hd by the stock flow |
| xo_core_model | Verilog-A | Model of M0 with the DAC current of each code, the feedback pair and the pin capacitances, and of the detector's valley follower, two-stage mean reference and averaging comparator, fitted at each corner to block simulations |

The model is compiled by OpenVAF (`models/xo_core.va`). The commands that use it (`quartz/model.py`, `calibrate.py`, `power.py`, `startup.py`) first simulate the blocks at their own corner on the sign-off's netlists: the core's pin levels, DAC currents and pin admittances for each code, M0 with its gate and drain tied, the core under the crystal's drive current at code 6, and the detector's valley, mean and threshold. They then run the crystal, the model and the SystemVerilog search through d_cosim and Verilator with trapezoidal integration at about 50 points per cycle.

## 2 Results

The table below is the specification table (build/signoff/xo/spec/table.md) of the `.ci/run` of commit ee79bc7 on a clean clone held to two cores, which ended in SIGNOFF PASS for the IP and for every drawn cell but the load array. The load array's sign-off ended in SIGNOFF OPEN, with only its planted XI-over-C2 fault open on the pending list, for the reason given below the drawn-cell table. The Source column says what each figure was simulated on. Every leaf of the IP is its extracted layout (capacitance only). The benches' own kit standard cells, the logic's input buffers and the reset gate, are simulated from their SPICE netlists, which is why signoff writes most statuses as met on the schematic, shortened to met here. The amplitude and the held margin come from the model, calibrated from code 15 at the 1 s wait with the detector offset at plus and minus 3 sigma, and the negative resistance at the calibrated code and the power come from the transistors at the code that the model calibration gives. The Worst column gives the worst value over the corners that each row names, and Where gives its corner. The corners are tt (1.8 V, 27 °C), ss (1.62 V, 0 °C) and ff (1.98 V, 70 °C).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Negative resistance at code 15 (extracted core) | at least 500 | 649.05 | kOhm | ss | 649.05 | 858.41 | met | extracted leaves |
| Negative resistance at the calibrated code (extracted core) | at least 150 | 243.15 | kOhm | ss | 243.15 | 325.7 | met | extracted leaves |
| Frequency shift from 1.62 V to 1.98 V, from the effective load capacitance (extracted core) | at least -3, at most 3 | -0.67007 | ppm | ff | -0.67007 | -0.54605 | met | extracted leaves |
| Gate-node amplitude after calibration (model) | at least 200, at most 500 | 401.2 | mV | ff | 312.35 | 401.2 | met | model |
| Model against transistors, negative resistance, codes 4 to 15 | at most 10 | 2.082 | % | tt | 2.082 | 2.082 | met | model against extracted leaves |
| Supply power, steady state at the calibrated code | at most 1.2 | 0.27579 | uW | tt | 0.27579 | 0.27579 | met | extracted leaves |
| Output duty cycle | at least 40, at most 60 | 52.994 | % | tt | 52.645 | 52.994 | met | extracted leaves |
| Output duty cycle under mismatch | at least 40, at most 60 | 55.17 | % | tt sample 14 | 51.528 | 55.17 | met | extracted leaves |
| Period deviation, peak to peak, 30 mV 1 MHz square ripple on VDD | at most 100 | 29.209 | ns | ff | 19.057 | 29.209 | met | extracted leaves |
| Clock frequency error, whole circuit, code as a pin | at least -100, at most 100 | -9.9598 | ppm | tt | -9.9598 | -9.9598 | met | extracted leaves |
| Clock frequency error, whole circuit with the search co-simulated | at least -100, at most 100 | -28.77 | ppm | ss | -28.77 | -10.275 | met | extracted leaves |
| Reference settled after supply ramp or enable | at most 1000 | 15.327 | us | ss | 11.538 | 15.327 | met | extracted leaves |
| Start-up injection once the reference is awake | at most 1 | 0.001612 | nA | ff | 6.9458e-06 | 0.001612 | met | extracted leaves |
| Loop gain of the reference's positive feedback, peak over frequency | at most 0.8 | 0.33568 |  | ss | 0.33098 | 0.33568 | met | extracted leaves |
| Squaring amplifier toggling after supply ramp | at most 1000 | 23.936 | us | ss | 23.129 | 23.936 | met | extracted leaves |
| Self-checking bench of the search around the model, failures | at most 0 | 0 |  | tt | 0 | 0 | met | search RTL around the model |
| Reset test in Icarus, unknown outputs | at most 0 | 0 |  | tt | 0 | 0 | met | search RTL |
| Setup slack, slow and fast corners, 5 % derate | at least 0 | 5.7006 | ns | tt | 5.7006 | 5.7006 | met | routed search |
| Hold slack, slow and fast corners, 5 % derate | at least 0 | 0.12028 | ns | tt | 0.12028 | 0.12028 | met | routed search |
| Routing and design-rule violations after the flow | at most 0 | 0 |  | tt | 0 | 0 | met | routed search |
| Valid clock after a 1 mV kick (model) | at most 400 | 24.983 | ms | ss | 24.983 | 24.983 | met (stretch) | model |
| Settled code after a 1 mV kick (model) | at most 4 | 4.3317 | s | ss | 4.3317 | 4.3317 | missed (stretch) | model |
| Supply power, steady state at the calibrated code | at most 0.6 | 0.27579 | uW | tt | 0.27579 | 0.27579 | met (stretch) | extracted leaves |
| Output duty cycle at a gate amplitude of 200 mV | at least 40, at most 60 | 53.124 | % | tt amplitude=0.2 duty_only=1 | 52.658 | 53.124 | met | extracted leaves |
| Period deviation under 30 mV 1 MHz ripple at a gate amplitude of 200 mV | at most 100 | 43.178 | ns | ss amplitude=0.2 | 20.253 | 43.178 | met | extracted leaves |
| Mean of XI - XO at a gate amplitude of 270 mV | at least -60, at most 60 | 26.912 | mV | ff | 21.463 | 26.912 | met | extracted leaves |
| AMP_OK at zero XI swing, detector enabled (1 is high) | at most 0 | 0 |  | tt | 0 | 0 | met | extracted leaves |
| AMP_OK at 500 mV XI swing, detector enabled (1 is high) | at least 1 | 1 |  | tt | 1 | 1 | met | extracted leaves |
| Mismatch samples, of 30, with AMP_OK high at zero XI swing | at most 0 | 0 |  | tt | 0 | 0 | met | extracted leaves |
| Mismatch samples, of 30, with AMP_OK low at 500 mV XI swing | at most 0 | 0 |  | tt | 0 | 0 | met | extracted leaves |
| Detector threshold, XI swing amplitude at which AMP_OK rises | at least 230, at most 390 | 353.29 | mV | ff | 294.66 | 353.29 | met | extracted leaves |
| Mean reference, 63 % time to a 50 mV step of the XI mean at 500 mV swing | at most 25 | 0.80618 | ms | ss | 0.29895 | 0.80618 | met | extracted leaves |
| Mean reference ripple, peak to peak, at 500 mV swing | at most 1 | 0.49209 | mV | ff | 0.071232 | 0.49209 | met | extracted leaves |
| Mean reference less the XI mean at 200 mV swing | at least -5, at most 5 | 2.4243 | mV | ss | 1.5522 | 2.4243 | met | extracted leaves |
| Mean reference less the XI mean at 500 mV swing | at least -5, at most 5 | 1.5893 | mV | ss | 1.2711 | 1.5893 | met | extracted leaves |
| AMP_OK level changes in the last 32 cycles at a steady swing 5 mV above the threshold | at most 0 | 0 |  | tt | 0 | 0 | met | extracted leaves |
| AMP_OK level changes in the last 32 cycles at a steady swing 5 mV below the threshold | at most 0 | 0 |  | tt | 0 | 0 | met | extracted leaves |
| AMP_OK at the end of a steady swing 5 mV above the threshold (1 is high) | at least 1 | 1 |  | tt | 1 | 1 | met | extracted leaves |
| AMP_OK at the end of a steady swing 5 mV below the threshold (1 is high) | at most 0 | 0 |  | tt | 0 | 0 | met | extracted leaves |
| Detector supply current while enabled, larger of zero and 500 mV swing | at most 30 | 28.419 | nA | ff | 14.373 | 28.419 | met | extracted leaves |
| Time from DET_EN's rise until AMP_OK reads a steady swing 10 mV under or over the threshold | at most 3.8 | 3.4095 | ms | ss | 1.7171 | 3.4095 | met | extracted leaves |
| Mean reference error moved by the CLK aggressor | at least -1, at most 1 | -0.18241 | mV | ss | -0.18241 | 0.066023 | met | extracted leaves |
| Detector threshold moved by the CLK aggressor | at least -2, at most 2 | -0.12875 | mV | ff | -0.12875 | 0.1012 | met | extracted leaves |
| Detector threshold, sigma over 30 mismatch samples | at most 10 | 7.9361 | mV | ff | 7.5579 | 7.9361 | met | extracted leaves |
| Squaring amplifier wake time from EN's rise, supply settled | at most 1000 | 15.459 | us | ss | 14.666 | 15.459 | met | extracted leaves |
| Negative resistance at the floor code 3 | at least 75 | 145.84 | kOhm | ss | 145.84 | 244.95 | met | extracted leaves |
| Negative resistance at the floor code 3 under mismatch | at least 75 | 159.64 | kOhm | tt full_sweep=0 sample 7 | 159.64 | 222.03 | met | extracted leaves |
| Negative resistance at code 15 under mismatch | at least 500 | 692.06 | kOhm | tt full_sweep=0 sample 7 | 692.06 | 821.89 | met | extracted leaves |
| Smallest DAC step from code 3 to 15, in mean steps, under mismatch | at least 0 | 0.6318 |  | tt sample 8 | 0.6318 | 0.97041 | met | extracted leaves |
| Held amplitude above the threshold at the same offset, after calibration (model) | at least 0 | 20.056 | mV | ff | 20.056 | 43.696 | met | model |

AMP_OK is valid 2.45 ms, 3.41 ms and 1.72 ms after DET_EN rises at tt, ss and ff, with a steady swing 10 mV under the threshold, and at once with one 10 mV over it, while the search takes its first reading 158 cycles, 4.82 ms, after the enable at the shortest wait. The detector's valid-time row holds this within 3.8 ms. The clock frequency rows are the transient's figure less the trapezoidal integrator's warp, which a reference crystal on ideal capacitors in the same transient measures. The supply shift is the frequency at 1.62 V less the frequency at 1.98 V, so a negative figure means that the frequency rises with the supply.

The stretch row of the settled code misses by 332 ms, where the last revision's missed by 77 ms. The start-up uses the 250 ms wait, and at ss the calibration now holds codes 5 and 6 where it held 4 and 5, since the threshold rose by about 20 mV there with the larger valley follower (failure note 52). Stretch rows gate nothing. The calibration at each corner gives the codes in the following table, from the same run. The held margin is the held amplitude less the threshold at the same offset.

| Corner | Threshold | Sigma | Held code and amplitude, -3 sigma | Held margin | Held code and amplitude, +3 sigma | Held margin | Rneg at the lower code |
|---|---|---|---|---|---|---|---|
| tt | 318.8 mV | 7.74 mV | 4, 320.4 mV | 24.8 mV | 5, 362.7 mV | 20.7 mV | 251.4 kOhm |
| ss | 291.3 mV | 7.56 mV | 5, 312.4 mV | 43.7 mV | 6, 345.1 mV | 31.1 mV | 243.2 kOhm |
| ff | 357.2 mV | 7.94 mV | 4, 353.4 mV | 20.1 mV | 5, 401.2 mV | 20.2 mV | 325.7 kOhm |

The detector bench's threshold comes from a ramp at 2 mV/ms across the figure of a first, faster ramp, since the comparator lags the faster one by 20 mV to 35 mV, more on the rise (failure note 53). The calibration's threshold above is still the mean of the faster ramp's crossings, which at ff lies about 4 mV above the bench's, and its sigma comes from 30 rising ramps, each read after the enable has settled. The power row is measured at code 4, which the model calibration at tt gives with the detector offset at zero, and reads 0.276 µW where the last revision's read 0.253 µW. The supply power is that of the analog macro xo_analog alone, and the search logic's power is not included. The datasheet (`doc/datasheet.rst`) holds these figures with its plots, regenerated from this run by `make datasheet`.

Each drawn cell also has a sign-off of its own (kind analog), with DRC in KLayout and Magic, LVS in Magic and netgen, and one row on the cell alone. The same CI run gave the figures below, all on the extracted layout.

| Cell | Size | Row | Limit | Worst | Where |
|---|---|---|---|---|---|
| xo_pierce | 36.9 µm × 29.0 µm | M0 transconductance at the code-15 DAC current | at least 2.33 µS | 4.60 µS | ss |
| xo_dac | 88.1 µm × 17.7 µm | DAC current change at code 15 from 1.62 V to 1.98 V | -2 % to 2 % | 0.256 % | ss |
| xo_loadcap | 173.9 µm × 144.9 µm | Ratio of C2 to C1 at 32.768 kHz | 1.9 to 2.1 | 2.0096 | ff |
| xo_loadcap | | Capacitance from XI to XO at 32.768 kHz | at most 5 fF | 0 fF | every corner |
| xo_loadcap_unit | 37.9 µm × 31.2 µm | One unit's extracted capacitance against the kit's area and perimeter value | -0.5 % to 0.5 % | 0.257 % | ff |
| xo_bias | 140.5 µm × 56.5 µm | Loop gain of the reference's positive feedback, peak over frequency | at most 0.8 | 0.336 | ss |
| xo_detector | 219.5 µm × 90.4 µm | XI swing amplitude at which AMP_OK rises, cell alone | 230 mV to 390 mV | 357.4 mV | ff |
| xo_squarer | 69.6 µm × 101.2 µm | Duty cycle at 200 mV of swing, cell alone | 40 % to 60 % | 52.1 % | ff |

Magic extracts no capacitance at all from XI to XO, since its extraction does not count capacitance to the MIM top plate. The fringe between an XI track and the edge of a neighbouring C2 plate is therefore not counted. By hand it is about 2.9 fF, for the 100 µm of XI track that runs 1.0 µm to 1.2 µm from a C2 plate edge, at the 29 aF/µm that the kit's Magic tech file gives for a metal5 edge 1 µm from a metal3 plate. The M0 transconductance rose from 3.80 µS with the DAC's larger current.

The planted fault `tests/faults/loadcap_xi_over_c2.patch` steps XI up from one channel to the next across the whole 24.82 µm length of C2 unit (3, 2), instead of in the column gap beside it. The patched array is still DRC and LVS clean. The coupling row cannot fail it, as the following table shows, so the fault stands open in `signoff/pending` with a reason that starts with 'tool:'. The hand estimate uses the kit's metal5-to-metal3 values from the Magic tech file, since the top plate lies just above the bottom plate. The crossing alone adds 0.78 fF of area and up to 2.69 fF of fringe at typical, and 3.1 fF and 4.1 fF in all at the low and high capacitance corners.

| Layout | XI to XO extracted by Magic, every corner | XI to XO on silicon, hand estimate at typical |
|---|---|---|
| Drawn array | 0 fF | about 2.9 fF |
| With loadcap_xi_over_c2 | 0.082 fF | about 5.5 fF |

The 0.082 fF is Magic's coupling from the moved XI track to the XO metal 7.4 µm to 7.6 µm from it, inside Magic's 8 µm side halo. The own check `tests/test_loadcap_layout.py` draws the array with and without the patch and traces each pin's metal5 to its top plates in KLayout. It finds 39.7 µm² of XI metal5 over a C2 plate with the patch and no metal5 of either pin over the other pin's plates without it. The extracted figures come from `signoff run signoff/xo_loadcap.toml` on commit e97addc, which ended in SIGNOFF OPEN with only that fault open, and the overlap from `python3 -m pytest tests/test_loadcap_layout.py` on the same commit.

The detector's mean path was changed before it was drawn so that the parasitics of a compact drawing barely move it (design review, findings P1 to P3). The first transconductor's tail is six times larger, PB is bypassed to VDD by 3.3 pF and DBIAS to VSS by 0.8 pF, and the comparator's tail and second-stage sink were lengthened to keep the detector under its 30 nA current row. The following table gives the budgets of the detector's wiring and what the drawn cell extracts, as `python3 -m quartz.couplings` prints it in CI. TA's budget is the 3 fF that the drawing keeps, under the review's 5 fF, and CLK is not a net of the detector, so its couplings are only in the detector bench's aggressor case.

| Parasitic | Budget | Drawn cell, extracted |
|---|---|---|
| TA to every other net | 3 fF | 2.54 fF |
| XI to PB | 0.5 fF | 0.225 fF |
| TA to PB | 0.5 fF | 0.335 fF |
| XI to XM | 0.5 fF | 0 fF |
| CLK to PB | 0.2 fF | not a net of the cell |
| CLK to DBIAS | 1 fF | not a net of the cell |

The following table gives how far each parasitic moves the mean error at 500 mV of swing and the threshold, before and after the change. Each figure is the detector bench's with one of its parasitic parameters set (`signoff sim signoff/xo.toml detector --corner C --at extra_ta=5e-15`, and likewise xi_pb, ta_pb and xi_xm) less the same bench without it. Before is the schematic of commit c5aabe4 run with this revision's bench, and after is the schematic of commit ae9cbc9 with the detector's layout key removed, so that no drawn wiring is counted twice. The aggressor rows are the bench's own rows, after on the extracted cell in the `.ci/run` below. The threshold is the slow ramp's in both.

| Parasitic | Figure | Before tt | Before ss | Before ff | After tt | After ss | After ff |
|---|---|---|---|---|---|---|---|
| 5 fF from TA to ground | mean error | -7.87 mV | -14.39 mV | -4.35 mV | -0.68 mV | -1.09 mV | -0.57 mV |
| 5 fF from TA to ground | threshold | +3.17 mV | +4.19 mV | +2.52 mV | +0.37 mV | +0.44 mV | +0.37 mV |
| 3 fF from TA to ground | mean error | | | | -0.38 mV | -0.62 mV | -0.33 mV |
| 3 fF from TA to ground | threshold | | | | +0.21 mV | +0.26 mV | +0.22 mV |
| 0.5 fF from XI to PB | mean error | -3.59 mV | -4.10 mV | -2.97 mV | -0.52 mV | -0.50 mV | -0.53 mV |
| 0.5 fF from XI to PB | threshold | +1.46 mV | +1.36 mV | +1.66 mV | +0.22 mV | +0.20 mV | +0.28 mV |
| 0.5 fF from TA to PB | mean error | -2.07 mV | -2.69 mV | -1.59 mV | -0.28 mV | -0.30 mV | -0.28 mV |
| 0.5 fF from TA to PB | threshold | +0.87 mV | +0.87 mV | +0.89 mV | +0.13 mV | +0.12 mV | +0.15 mV |
| 0.5 fF from XI to XM | mean error | 0.00 mV | 0.00 mV | 0.00 mV | 0.00 mV | 0.00 mV | 0.00 mV |
| CLK aggressor | mean error | +3.27 mV | +2.76 mV | +3.31 mV | -0.11 mV | -0.18 mV | +0.07 mV |
| CLK aggressor | threshold | -2.04 mV | -1.95 mV | -2.63 mV | -0.11 mV | +0.10 mV | -0.13 mV |

Each parasitic alone at its budget moves the mean error by at most 1 mV and the threshold by at most 0.5 mV at every corner. At the review's 5 fF, TA alone moves the mean error by 1.09 mV at ss, which is why its budget is the drawn 3 fF. All four parasitics together at their budgets, with TA at 5 fF, move the mean error by -1.50 mV, -1.94 mV and -1.38 mV at tt, ss and ff on the schematic, so the budgets hold one at a time, not all at once. The drawn cell's own parasitics all together, its extraction against the schematic at commit ae9cbc9, move the mean error by -0.57 mV, -0.68 mV and -0.53 mV at tt, ss and ff, and the threshold by +0.29 mV, +0.19 mV and +0.06 mV. XI to XM moves the mean error by nothing, and the ripple at 500 mV from 0.22 mV to 0.28 mV at tt.

Each block's shortest bench was also run once at the crossings of the supply, temperature and passive ranges, outside CI, by `make crossings JOBS=2` on commit d5329c1. The record is in `doc/crossings.rst`, and every row is met there. The case that the last revision left open, code 15 at ff devices with high resistors and capacitors at 1.98 V and 70 °C, now reads 600.5 kOhm, and 548.5 kOhm in the worst of 30 mismatch samples (`signoff sim` of zin at that crossing on commit 1f4b7b0), because the DAC unit's source device is 2.3 µm long instead of 3 µm. The attempts are in `doc/attempts/`. The crossings were not rerun for this revision, whose drawn reference gives about 7 % more current at ff than its schematic did (failure note 42).

The start-up search at tt, from `make run CORNER=tt` on commit 7dee27e with the extracted core and drawn by `plot_run` in `quartz/deck.py`, is shown below. The crystal starts at 450 mV of gate amplitude, the wait is 32 cycles, and the code walks from 15 to the floor code 3 and holds there. The picture predates the floor rule of this revision, under which the search holds the floor only after three high readings there, and the blank of at least 128 cycles after each enable, so SETTLED now rises at 18.65 ms at every corner (the `.ci/run` of commit 519978e, with EN pulsed low at 40 us).

![Start-up search at tt](doc/run_tt.png)

## 3 Layout

The six drawn cells are shown below, as `make layout` draws them (`layout/picture.py` renders each GDS with the PDK's KLayout layer colours). M0's four fingers sit in one row with the feedback pair beside them, under the two alike coupling capacitors. The DAC's 15 units lie in one row, common-centroid for the 8-, 4- and 2-unit weights with the single unit at the centre and a dummy at each end, with the switches and gate drivers to the right. C1 sits on the diagonal of a three-by-three array of equal MIM units and C2 on the other six places, inside a ring of dummy units. XI and XO run on metal5 in the channels between the units, so neither crosses a plate of the other, and each top plate is contacted through one column of via3 under a metal4 strap cut back to 4 µm, which Magic extracts within 0.26 % of the kit's value.

The reference's matched devices lie in three rows above its resistor, with the start-up block to one side. The detector's four device rows each have a source and drain channel below and a gate channel above, with every net on a fixed track, and its five MIM capacitors form a row of their own above the devices, so that no track runs under a plate. XI enters the detector at its west edge and runs only along the gate row of MV and MIA. The squarer's resistor takes the lower two thirds of the cell under its NMOS and PMOS rows, XI and XO enter on its west edge and CLK leaves on its east edge, away from the detector. The kit's MIM generator draws at most 30 µm by 30 µm, so the detector's CV, CA and CPB are each four equal units.

The reference's matched groups are placed as in the following table.

| Devices | Placement | Reason |
|---|---|---|
| M2 (16 units of 1/4) and M1 | One row of dummy, eight M2, M1, eight M2, dummy, the right half mirrored | The 16 to 1 ratio sets UT ln 8 across the resistor, and M2 centred on M1 cancels a linear gradient |
| M2C (2 units) and M1C | Dummy, M2C, M1C, M2C, dummy above M1, with LVT dummies | M2C holds M2's drain near NBIAS only while it tracks M1C |
| M4A, M4B and M3 | Dummy, M4A, M3, M4B, dummy, with M3C 20 µm aside | M3 on the centroid of M4 for the 2 to 1 branch ratio |
| Resistor | 160 equal res_high_po segments of 0.35 µm by 22.42 µm in one row, a dummy segment at each end | Equal segments in equal surroundings |
| Start-up, wake detector and enable logic | A block of their own, 20 µm or more from the matched groups | Their switching stays away from the ratio devices |

The detector's matched groups are placed as in the following table.

| Devices | Placement | Reason |
|---|---|---|
| MN1 and MN2 (4 units) | Dummy, MN2, MN2, MN1, MN2, MN2, dummy | Exact common centroid for the comparator's 4 to 1 input ratio |
| MP1 (11 units) and MP2 | Dummy, six MP1, MP2, dummy, five MP1, dummy | Eleven units cannot share a centre with one, so a dummy takes the twelfth place and MP1's centroid lies an eleventh of a pitch from MP2 |
| MDA1 to MDA4 and MOA1 to MOA4 | One row of dummy, A O A O O A O A, dummy, every unit with the same metal | The mirror turns a threshold difference between its stacks into mean error at about 9 mV per mV (design review P4), and the kit's model has no gradient |
| MDB1, MDB2 and MOB1, MOB2 | Dummy, B O O B, dummy | Common centroid for the second mirror |
| MIA and MFA, MIB and MFB | Adjacent pairs, each sharing its source diffusion | TA is one diffusion with a short metal1 column between VDD shields (design review P1) |
| MPV (4 units) and MPM | Dummy, V, V, M, V, V, dummy in a well of their own | They set the followers' density ratio and so the threshold |
| MV and MM | Each in a guard-ringed well of its own, tied to its source | Body on source |

The squarer's matched groups are placed as in the following table.

| Devices | Placement | Reason |
|---|---|---|
| MA1, MA2 (gate XO) and MB1, MB2 (gate XI) | Dummy, A, B, B, A, dummy in a well of their own tied to TAIL | Both halves share a centroid, so a linear gradient cancels in the duty cycle |
| R0 to R79 | 80 equal res_high_po segments of 0.35 µm by 62.5 µm in one guard ring, a dummy at each end | Equal segments in equal surroundings |
| MP1 and MP2, MN2 and MN1, MMD and MMO | Side by side in their rows | The bias mirrors and the mirror into COMPARE |
| MLM, ML, MR and MRO | One row in that order | Each mirror pair adjacent and the load pair ML, MR at the centre |

![xo_pierce layout](doc/xo_pierce_layout.png)

![xo_dac layout](doc/xo_dac_layout.png)

![xo_loadcap layout](doc/xo_loadcap_layout.png)

![xo_bias layout](doc/xo_bias_layout.png)

![xo_detector layout](doc/xo_detector_layout.png)

![xo_squarer layout](doc/xo_squarer_layout.png)

## 4 Use

The tools on PATH that the project needs are xschem, ngspice with d_cosim, Verilator, Icarus Verilog, Magic, OpenVAF, Yosys and OpenROAD with the stock OpenROAD flow scripts under `$FLOW_HOME`, KLayout's Python module (`$PYTHON_EXE`, for the layout pictures and the layout test) and `signoff`, the project's sign-off command. Only the last line SIGNOFF PASS of `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list. The PDK is read from `$PDK_ROOT` (default /opt/pdk).

Two commands do all the set-up and checking. The first runs the whole circuit with the search at the typical corner, and the second passes the tests.

```
make run CORNER=tt
make test
```

The user commands are listed in the following table.

| Command | Result |
|---|---|
| `make crystal RS=50k Q=50000 C0=1p CL=3.7p` | Motional values, pulling factor and gm_crit, and the bench crystal model `benches/crystal.spice` |
| `make zin CODE=15 CORNER=ss` | Negative resistance and effective load capacitance at 32.768 kHz for one code |
| `make run CORNER=ff` | Whole circuit with the search co-simulated, code sequence, settled code, clock error and `build/make/run/ff/run.png` |
| `make amplitude CORNER=tt` | Design bench of the core driven at 100 mV to 500 mV for codes 2 to 15, with the pin DC levels and the amplitude each code holds |
| `make layout` | GDS of the drawn cells under `build/layout/` and their pictures under `doc/` |
| `make extracted` | Extracted netlists of the drawn cells under `build/extracted/`, which the user commands simulate |
| `make model CORNER=tt` | Verilog-A model fitted to the core's block simulations, its negative resistance beside the transistors' for codes 4 to 15, and the error |
| `make startup CORNER=ss` | Model start-up from a 1 mV kick with the search at the 250 ms wait, its interval count, and its record as `build/make/startup/ss/startup.png` |
| `make logic` | Self-checking bench of the search around an amplitude model, and the Icarus reset test |
| `make flow` | Stock OpenROAD flow of the search on sky130hd, with its slack, violations, area and power |
| `make datasheet RUN=build/signoff/xo LABEL="..."` | Tables and plots of `doc/datasheet.rst` from one sign-off run |
| `make crossings JOBS=4` | The blocks' shortest benches at the crossings of the ranges, with their table in `build/crossings/` |
| `make test` | pytest on the measurements and the search logic |

A bad value stops a command with a one-line message and writes no file. Long commands print their progress to stderr. The user commands write the kit's ngspice start-up file (its BSIM compatibility mode, and one thread) beside each run, as signoff does, so their figures are the sign-off's. `make startup CORNER=ss` on commit d5329c1 and the sign-off's startup bench in the `.ci/run` of commits 5e0fbd4 and 519978e all held code 5 after 16 intervals, with SETTLED at 4.077 s. CORNER is one of tt, ss and ff, and CODE is a whole number from 0 to 15.

## 5 Continuous integration

`.ci/run` installs the Python packages and any missing Debian tools, builds the netlists, the Verilator library, the OpenVAF model, the layouts and their extracted netlists from source, checks that the committed crystal model is the one `make crystal` writes, runs pytest, prints the detector's extracted couplings against their budgets and `signoff/pending`, and runs `signoff run` on each configuration in `signoff/` (xo, xo_bias, xo_dac, xo_detector, xo_loadcap, xo_loadcap_unit, xo_pierce and xo_squarer). It passes with an empty HOME.

The `.ci/run` of commit ee79bc7 on a clean clone held to two cores (`taskset -c 0,1`), beside a read-only copy of the shared documents and with an empty HOME, ended in SIGNOFF PASS for every configuration but xo_loadcap, which ended in SIGNOFF OPEN with only its 'tool:' item open. It took 79.8 minutes of wall time, within the 120 minutes that a 2-core CI machine allows, and 156.2 CPU-minutes (user and system time of `time`, 151.4 and 4.8 minutes), 6.2 CPU-minutes over the budget of 150. The same run on all 8 cores of this host, of commit 5a5909c, which differs from ee79bc7 only in documents, the datasheet's source labels and a test of them, gave the same verdicts in 26.0 minutes and 167.5 CPU-minutes (162.3 and 5.2). CPU time grows with the load on the host, as the tool notes record for commit 450ea0b (176.7 CPU-minutes on two cores against 210.2 on eight), and both runs are over the budget. The CPU budget is not met in this revision.

The previous revision's 97.3 CPU-minutes on 8 cores (commit 519978e) rose mostly because every whole-circuit run now simulates the extracted reference, detector and squarer. Their layouts hold dummy devices, 240 resistor segments where the schematics had 20, and about 1,170 extracted capacitors, and the squarer bench alone ran 35.9 s on the old schematic, 40.2 s on the segmented one and 55.2 s extracted. The detector bench also gained its aggressor case and its slow threshold ramps. The following table gives each bench's share of the three runs. A share is the user and system time of every process whose working folder lies in the bench's run folders, read from /proc every half second while the run went on, so processes shorter than that are missed.

| Bench | Runs | Commit 519978e, 8 cores (CPU-min) | Commit 5a5909c, 8 cores (CPU-min) | Commit ee79bc7, 2 cores (CPU-min) |
|---|---|---|---|---|
| calibrate | 3 (detector mismatch set of 30, two model calibrations) | 35.6 | 48.0 | 40.5 |
| run | 3 | 14.9 | 29.8 | 31.7 |
| clock | 36 (3 corners, 3 at 200 mV, 30 mismatch samples) | 16.1 | 30.1 | 27.1 |
| ripple | 6 (3 corners, 3 at 200 mV) | 10.3 | 20.2 | 18.6 |
| power | 1 (model calibration, then the transistors) | 6.7 | 9.5 | 8.3 |
| detector | 3 | 1.4 | 9.2 | 9.5 |
| startup | 1 | 2.1 | 3.4 | 3.2 |
| zin | 33 (3 corners, 30 short mismatch samples) | 1.7 | 3.0 | 2.7 |
| flow | 1 | 1.5 | 1.5 | 1.4 |
| dac, model, logic, squarer_start, reference_start, reference_loop | 44 | 1.6 | 3.0 | 2.9 |
| planted faults | 3 in xo, 2 in xo_loadcap, 1 in xo_detector | 1.5 | 1.2 | 1.5 |
| build, pytest and the drawn cells' sign-offs |  | 1.7 | 5.9 | 6.2 |
| sum of the shares | | 94.9 | 164.9 | 153.8 |

## 6 Documents

The datasheet is `doc/datasheet.rst`, with its tables and plots under `doc/datasheet/` made by `make datasheet` from the CI run above. The design review with each finding, its fix and the run that covers it is in `doc/design_review.rst`, together with the amplitude each code holds at the three corners beside the detector threshold and the findings of the model and calibration. The record of the crossings of the ranges is in `doc/crossings.rst`, and the attempts at the case that it once missed are in `doc/attempts/`. Each design failure met on the way has a short note with its cause and fix under `doc/failures/`.
