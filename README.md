# javel-quartz

javel-quartz is a 32.768 kHz Pierce crystal-oscillator IP for the sleep timer of a low-energy radio, on SKY130 with 1.8 V devices. It runs from 1.62 V to 1.98 V over 0 °C to 70 °C. The core starts at full transconductance, and a search in the logic then lowers the core current one code at a time while the amplitude detector still reads the crystal amplitude as good. The clock is squared from the difference of the two crystal pins, so supply ripple moves both inputs together and barely moves the crossing.

## 1 Design

The block diagram below shows the signal flow. The leaf cells are xschem schematics under `cells/`, the levels above them are hand-written SPICE under `spice/`, and the search is SystemVerilog under `rtl/`.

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
| xo_dac | xschem | 4-bit binary-weighted cascoded PMOS current DAC of 8.5 nA units |
| xo_pierce | xschem | NMOS M0 with a MOS feedback resistor held high by a biased pair, its gate coupled to both pins |
| xo_loadcap | xschem | C1 on XI and C2 on XO of cap_mim_m3_1, C2 about twice C1 |
| xo_detector | xschem | PMOS source-follower valley detector against the mean of XI, five-transistor comparator |
| xo_squarer | xschem | Self-biased differential squaring amplifier with PMOS inputs, XI against XO, rail-to-rail CLK |
| xo_core, xo_analog | SPICE | Core with DAC and load capacitors, and the whole analog top with the reset gate |
| xo_search | SystemVerilog | Start at code 15, descend while AMP_OK, climb until AMP_OK, hold, detector off, SETTLED |

## 2 Results

The table below is the specification table (build/signoff/xo/spec/table.md) of the `.ci/run` of commit e2b4b41 on a clean clone, which ended in SIGNOFF OPEN. Every figure comes from the schematics, since no cell is drawn yet. The Worst column gives the worst value over the corners that each row names, and Where gives its corner. The corners are tt (1.8 V, 27 °C), ss (1.62 V, 0 °C) and ff (1.98 V, 70 °C).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Negative resistance at code 15 (extracted core) | at least 500 | 587.02 | kOhm | ss | 587.02 | 760.81 | met on the schematic |
| Negative resistance at the calibrated code (extracted core) | at least 150 |  | kOhm |  |  |  | not measured |
| Frequency shift from 1.62 V to 1.98 V, from the effective load capacitance (extracted core) | at least -3, at most 3 | -0.40804 | ppm | tt | -0.40804 | -0.38804 | met on the schematic |
| Gate-node amplitude after calibration (model) | at least 200, at most 500 |  | mV |  |  |  | not measured |
| Model against transistors, negative resistance, codes 4 to 15 | at most 10 |  | % |  |  |  | not measured |
| Supply power, steady state at the calibrated code | at most 1.2 |  | uW |  |  |  | not measured |
| Output duty cycle | at least 40, at most 60 | 53.75 | % | ff | 52.977 | 53.75 | met on the schematic |
| Output duty cycle under mismatch | at least 40, at most 60 | 55.138 | % | tt sample 12 | 51.231 | 55.138 | met on the schematic |
| Period deviation, peak to peak, 30 mV 1 MHz square ripple on VDD | at most 100 | 17.896 | ns | ff | 6.1587 | 17.896 | met on the schematic |
| Clock frequency error, whole circuit, code as a pin | at least -100, at most 100 | -24.253 | ppm | tt | -24.253 | -24.253 | met on the schematic |
| Clock frequency error, whole circuit with the search co-simulated | at least -100, at most 100 | -49.298 | ppm | ss | -49.298 | -23.478 | met on the schematic |
| Reference settled after supply ramp or enable | at most 1000 | 12.401 | us | ss | 11.122 | 12.401 | met on the schematic |
| Start-up injection once the reference is awake | at most 1 | 0.0016133 | nA | ff | 6.9379e-06 | 0.0016133 | met on the schematic |
| Loop gain of the reference's positive feedback, peak over frequency | at most 0.8 | 0.31568 |  | ff | 0.29336 | 0.31568 | met on the schematic |
| Squaring amplifier toggling after supply ramp | at most 1000 | 23.218 | us | ss | 22.651 | 23.218 | met on the schematic |
| Self-checking bench of the search around the model, failures | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus, unknown outputs | at most 0 |  |  |  |  |  | not measured |
| Setup slack, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and design-rule violations after the flow | at most 0 |  |  |  |  |  | not measured |
| Valid clock after a 1 mV kick (model) | at most 400 |  | ms |  |  |  | not measured (stretch) |
| Settled code after a 1 mV kick (model) | at most 4 |  | s |  |  |  | not measured (stretch) |
| Supply power, steady state at the calibrated code | at most 0.6 |  | uW |  |  |  | not measured (stretch) |
| Output duty cycle at a gate amplitude of 200 mV | at least 40, at most 60 | 53.821 | % | ff amplitude=0.2 | 53.099 | 53.821 | met on the schematic |
| Period deviation under 30 mV 1 MHz ripple at a gate amplitude of 200 mV | at most 100 | 12.525 | ns | ff amplitude=0.2 | 4.9978 | 12.525 | met on the schematic |
| Mean of XI - XO at a gate amplitude of 270 mV | at least -60, at most 60 | 33.659 | mV | ff | 23.56 | 33.659 | met on the schematic |

The rows of the calibrated code, the model, the logic bench and the digital flow have no bench yet, and stand with their reasons in `signoff/pending`, which CI prints. Power is measured at code 2 given as a parameter, which is the code the search run settles at, and stays on that list until the model calibration gives the calibrated code.

The start-up search at tt, from the schematic run of `signoff sim signoff/xo.toml run --corner tt` and drawn by `plot_run` in `quartz/deck.py`, is shown below. The crystal starts at 450 mV of gate amplitude, the wait is 32 cycles, and the code walks from 15 to the floor code 2 and holds there.

![Start-up search at tt](doc/run_tt.png)

## 3 Use

The tools on PATH that the project needs are xschem, ngspice with d_cosim, Verilator, and `signoff`, the project's sign-off command. Only the last line SIGNOFF PASS of `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list. The PDK is read from `$PDK_ROOT` (default /opt/pdk).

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
| `make test` | pytest on the measurements and the search logic |

A bad value stops a command with a one-line message and writes no file. CORNER is one of tt, ss and ff, and CODE is a whole number from 0 to 15.

## 4 Continuous integration

`.ci/run` installs the Python packages and any missing Debian tools, builds the netlists and the Verilator library from source, checks that the committed crystal model is the one `make crystal` writes, runs pytest, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/`. It passes with an empty HOME. The following table gives the wall time of each bench in that run on 8 cores.

| Bench | Runs | Longest run (min) | CPU time (min) |
|---|---|---|---|
| zin | 3 | 0.5 | 1.5 |
| clock | 36 (3 corners, 3 at 200 mV, 30 mismatch samples) | 3.7 | 116 |
| ripple | 6 (3 corners, 3 at 200 mV) | 4.5 | 26 |
| run | 3 | 10.5 | 31 |
| power | 1 | 2.2 | 2.2 |
| reference_start | 3 | 0.1 | 0.1 |
| reference_loop | 3 | 0.1 | 0.1 |
| squarer_start | 3 | 0.1 | 0.3 |
| planted fault on zin | 3 | 0.3 | 0.3 |

The times come from a full `signoff run` on this machine. In the `.ci/run` of commit e2b4b41 the whole run took 23 minutes of wall time, against the 30-minute aim.

## 5 Documents

The design review with each finding, its fix and the run that covers it is in `doc/design_review.rst`. Each design failure met on the way has a short note with its cause and fix under `doc/failures/`.
