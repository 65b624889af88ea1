# javel-quartz

javel-quartz is a 32.768 kHz Pierce crystal-oscillator IP for the sleep timer of a low-energy radio, on SKY130 with 1.8 V devices. It runs from 1.62 V to 1.98 V over 0 °C to 70 °C. The core starts at full transconductance, and a search in the logic then lowers the core current one code at a time while the amplitude detector still reads the crystal amplitude as good. The clock is squared from the difference of the two crystal pins, so supply ripple moves both inputs together and barely moves the crossing.

## 1 Design

The block diagram below shows the signal flow. The leaf cells are xschem schematics under `cells/`, the levels above them are hand-written SPICE under `spice/`, and the search is SystemVerilog under `rtl/`. The core (xo_pierce, xo_dac and xo_loadcap) is drawn by one short Magic Tcl script per cell under `layout/`, and the sign-off simulates its extracted layout.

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
| xo_bias | xschem | Beta-multiplier reference with a res_high_po resistor, a start-up that injects only until the wake detector reads awake, and the AWAKE flag |
| xo_dac | xschem, Magic | 4-bit binary-weighted self-cascoded PMOS current DAC, 156 nA at code 15 at tt, units in one common-centroid array |
| xo_pierce | xschem, Magic | NMOS M0 with a MOS feedback resistor held high by a biased pair, its gate coupled to both pins |
| xo_loadcap | xschem, Magic | C1 on XI and C2 on XO from one array of equal cap_mim_m3_1 units with dummies around it, C2 about twice C1 |
| xo_detector | xschem | PMOS source-follower valley detector against the mean of XI, five-transistor comparator |
| xo_squarer | xschem | Self-biased differential squaring amplifier with PMOS inputs, XI against XO, rail-to-rail CLK |
| xo_core, xo_analog | SPICE | Core with DAC and load capacitors, and the whole analog top with the reset gate |
| xo_search | SystemVerilog | Start at code 15, descend while AMP_OK, climb until AMP_OK, hold, detector off, SETTLED, floor code 3 |

## 2 Results

The table below is the specification table (build/signoff/xo/spec/table.md) of the `.ci/run` of commit be7c721 on a clean clone, which ended in SIGNOFF OPEN with only the items of `signoff/pending` open. The Source column says what each figure was simulated on. The drawn core is its extracted layout (capacitance only), and the reference, detector and squarer are still schematics, which is why signoff writes every status as met on the schematic, shortened to met here. The Worst column gives the worst value over the corners that each row names, and Where gives its corner. The corners are tt (1.8 V, 27 °C), ss (1.62 V, 0 °C) and ff (1.98 V, 70 °C).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Negative resistance at code 15 (extracted core) | at least 500 | 587.14 | kOhm | ss | 587.14 | 739.63 | met | extracted core |
| Negative resistance at the calibrated code (extracted core) | at least 150 |  | kOhm |  |  |  | not measured |  |
| Frequency shift from 1.62 V to 1.98 V, from the effective load capacitance (extracted core) | at least -3, at most 3 | -0.42404 | ppm | tt | -0.42404 | -0.40804 | met | extracted core |
| Gate-node amplitude after calibration (model) | at least 200, at most 500 |  | mV |  |  |  | not measured |  |
| Model against transistors, negative resistance, codes 4 to 15 | at most 10 |  | % |  |  |  | not measured |  |
| Supply power, steady state at the calibrated code | at most 1.2 |  | uW |  |  |  | not measured |  |
| Output duty cycle | at least 40, at most 60 | 53.668 | % | ff | 52.943 | 53.668 | met | extracted core, other blocks schematic |
| Output duty cycle under mismatch | at least 40, at most 60 | 55.989 | % | tt sample 17 | 51.372 | 55.989 | met | extracted core, other blocks schematic |
| Period deviation, peak to peak, 30 mV 1 MHz square ripple on VDD | at most 100 | 17.463 | ns | ff | 5.6135 | 17.463 | met | extracted core, other blocks schematic |
| Clock frequency error, whole circuit, code as a pin | at least -100, at most 100 | -21.232 | ppm | tt | -21.232 | -21.232 | met | extracted core, other blocks schematic |
| Clock frequency error, whole circuit with the search co-simulated | at least -100, at most 100 | -47.931 | ppm | ss | -47.931 | -23.034 | met | extracted core, other blocks schematic |
| Reference settled after supply ramp or enable | at most 1000 | 12.401 | us | ss | 11.122 | 12.401 | met | schematic |
| Start-up injection once the reference is awake | at most 1 | 0.0016133 | nA | ff | 6.9379e-06 | 0.0016133 | met | schematic |
| Loop gain of the reference's positive feedback, peak over frequency | at most 0.8 | 0.31568 |  | ff | 0.29336 | 0.31568 | met | schematic |
| Squaring amplifier toggling after supply ramp | at most 1000 | 23.218 | us | ss | 22.651 | 23.218 | met | schematic |
| Self-checking bench of the search around the model, failures | at most 0 |  |  |  |  |  | not measured |  |
| Reset test in Icarus, unknown outputs | at most 0 |  |  |  |  |  | not measured |  |
| Setup slack, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |  |
| Hold slack, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |  |
| Routing and design-rule violations after the flow | at most 0 |  |  |  |  |  | not measured |  |
| Valid clock after a 1 mV kick (model) | at most 400 |  | ms |  |  |  | not measured (stretch) |  |
| Settled code after a 1 mV kick (model) | at most 4 |  | s |  |  |  | not measured (stretch) |  |
| Supply power, steady state at the calibrated code | at most 0.6 |  | uW |  |  |  | not measured (stretch) |  |
| Output duty cycle at a gate amplitude of 200 mV | at least 40, at most 60 | 53.735 | % | ff amplitude=0.2 | 53.072 | 53.735 | met | extracted core, other blocks schematic |
| Period deviation under 30 mV 1 MHz ripple at a gate amplitude of 200 mV | at most 100 | 12.437 | ns | ff amplitude=0.2 | 4.834 | 12.437 | met | extracted core, other blocks schematic |
| Mean of XI - XO at a gate amplitude of 270 mV | at least -60, at most 60 | 30.155 | mV | ff | 21.55 | 30.155 | met | extracted core, other blocks schematic |
| AMP_OK at zero XI swing, detector enabled (1 is high) | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met | schematic |
| AMP_OK at 500 mV XI swing, detector enabled (1 is high) | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met | schematic |
| Detector threshold, XI swing amplitude at which AMP_OK rises | at least 230, at most 390 | 354.28 | mV | ff | 278.13 | 354.28 | met | schematic |
| Detector threshold, sigma over mismatch | at most 10 | 5.6147 | mV | ff, sigma of 30 samples | 5.0951 | 5.6147 | met | schematic |
| Negative resistance at the floor code 3 | at least 75 | 129.08 | kOhm | ss | 129.08 | 180.27 | met | extracted core |
| Negative resistance at the floor code 3 under mismatch | at least 75 | 127.65 | kOhm | tt full_sweep=0 sample 14 | 127.65 | 170.91 | met | extracted core |
| Negative resistance at code 15 under mismatch | at least 500 | 618.04 | kOhm | tt full_sweep=0 sample 14 | 618.04 | 697.15 | met | extracted core |
| Smallest DAC step from code 3 to 15, in mean steps, under mismatch | at least 0 | 0.26711 |  | tt sample 4 | 0.26711 | 0.9752 | met | extracted DAC, schematic reference |

The rows of the calibrated code, the model, the logic bench and the digital flow have no bench yet, and stand with their reasons in `signoff/pending`, which CI prints. Power is measured at code 3 given as a parameter, 0.216 µW at tt with the extracted core, and stays on that list until the model calibration gives the calibrated code.

Each drawn cell also has a sign-off of its own (kind analog), with DRC in KLayout and Magic, LVS in Magic and netgen, and one row on the cell alone. The same CI run gave the figures below, all on the extracted layout.

| Cell | Size | Row | Limit | Worst | Where |
|---|---|---|---|---|---|
| xo_pierce | 36.9 µm × 29.0 µm | M0 transconductance at the code-15 DAC current | at least 2.33 µS | 3.80 µS | ss |
| xo_dac | 99.3 µm × 17.7 µm | DAC current change at code 15 from 1.62 V to 1.98 V | -2 % to 2 % | 0.164 % | ss |
| xo_loadcap | 169.9 µm × 127.8 µm | Ratio of C2 to C1 at 32.768 kHz | 1.9 to 2.1 | 1.967 | ff |

Each block's shortest bench was also run once at the crossings of the supply, temperature and passive ranges, outside CI (`make crossings`). The record is in `doc/crossings.rst`. One row is missed there: code 15 reads 497.7 kOhm at ff devices with high resistors and capacitors at 1.98 V and 70 °C, and that case stands on the pending list.

The start-up search at tt, from `make run CORNER=tt` on commit 7dee27e with the extracted core and drawn by `plot_run` in `quartz/deck.py`, is shown below. The crystal starts at 450 mV of gate amplitude, the wait is 32 cycles, and the code walks from 15 to the floor code 3 and holds there.

![Start-up search at tt](doc/run_tt.png)

## 3 Layout

The three drawn cells are shown below, as `make layout` draws them (`layout/picture.py` renders each GDS with the PDK's KLayout layer colours). M0's four fingers sit in one row with the feedback pair beside them, under the two alike coupling capacitors. The DAC's 15 units lie in one row, common-centroid for the 8-, 4- and 2-unit weights with the single unit at the centre and a dummy at each end, with the switches and gate drivers to the right. C1 sits on the diagonal of a three-by-three array of equal MIM units and C2 on the other six places, inside a ring of dummy units.

![xo_pierce layout](doc/xo_pierce_layout.png)

![xo_dac layout](doc/xo_dac_layout.png)

![xo_loadcap layout](doc/xo_loadcap_layout.png)

## 4 Use

The tools on PATH that the project needs are xschem, ngspice with d_cosim, Verilator, Icarus Verilog, Magic, OpenVAF, Yosys and OpenROAD with the stock OpenROAD flow scripts under `$FLOW_HOME`, KLayout's Python module (`$PYTHON_EXE`, for the layout pictures) and `signoff`, the project's sign-off command. Only the last line SIGNOFF PASS of `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list. The PDK is read from `$PDK_ROOT` (default /opt/pdk).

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
| `make startup CORNER=ss` | Model start-up from a 1 mV kick with the search at the 250 ms wait, and its record as `build/make/startup/ss/startup.png` |
| `make logic` | Self-checking bench of the search around an amplitude model, and the Icarus reset test |
| `make flow` | Stock OpenROAD flow of the search on sky130hd, with its slack, violations, area and power |
| `make datasheet RUN=build/signoff/xo LABEL="..."` | Tables and plots of `doc/datasheet.rst` from one sign-off run |
| `make crossings JOBS=4` | The blocks' shortest benches at the crossings of the ranges, with their table in `build/crossings/` |
| `make test` | pytest on the measurements and the search logic |

A bad value stops a command with a one-line message and writes no file. CORNER is one of tt, ss and ff, and CODE is a whole number from 0 to 15.

## 5 Continuous integration

`.ci/run` installs the Python packages and any missing Debian tools, builds the netlists, the Verilator library, the layouts and their extracted netlists from source, checks that the committed crystal model is the one `make crystal` writes, runs pytest, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/` (xo, xo_pierce, xo_dac and xo_loadcap). It passes with an empty HOME.

The `.ci/run` of commit be7c721 on a clean clone took 24.1 minutes of wall time and 134.3 CPU-minutes (user and system time of `time bash .ci/run`) on 8 cores. The following table gives each bench's share of that run. A run's time is the time from its deck to its last output, summed over the bench's runs. It includes the waits for a shared core, so the sum exceeds the CPU time.

| Bench | Runs | Longest run (min) | Sum of run times (min) |
|---|---|---|---|
| clock | 36 (3 corners, 3 at 200 mV, 30 mismatch samples) | 3.2 | 78.0 |
| run | 3 | 14.1 | 41.5 |
| ripple | 6 (3 corners, 3 at 200 mV) | 4.6 | 25.4 |
| detector | 93 (3 corners, 30 mismatch samples at each) | 0.3 | 11.8 |
| power | 1 | 3.8 | 3.8 |
| zin | 33 (3 corners, 30 short mismatch samples) | 0.9 | 3.7 |
| dac | 30 mismatch samples | 0.1 | 1.2 |
| squarer_start, reference_start, reference_loop | 9 | 0.1 | 0.7 |
| planted detector fault | 3 | 0.1 | 0.3 |
| xo_pierce, xo_dac, xo_loadcap with DRC, LVS and extraction | 9 | under 0.1 | under 1 |

The clock and ripple benches run twice within one deck. A first run of 2.5 ms with 400 ns steps, started near the final pin means, finds the large-signal means within 1 mV, and the second starts there and measures from 2 ms. That takes a run from 126,000 steps of 50 ns to 6,250 steps of 400 ns and 64,000 of 50 ns.

## 6 Documents

The design review with each finding, its fix and the run that covers it is in `doc/design_review.rst`, together with the amplitude each code holds at the three corners beside the detector threshold. The record of the crossings of the ranges is in `doc/crossings.rst`. Each design failure met on the way has a short note with its cause and fix under `doc/failures/`.
