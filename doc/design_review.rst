==========================
javel-quartz design review
==========================

1 Scope
=======

The plan of javel-quartz was reviewed against the requirements by working
concrete cases through it by hand, at the worst corner and with real loads.
Eleven faults came out of the first review (R1 to R11) and three more out of
a second reading of the plan (R12 to R14). Each was fixed in the plan before
the circuit was drawn, and no requirement was eased. The whole circuit at
typical was then reviewed in the same way, with short runs of its own (L1 to
L5), and the fixes of that review and of the drawn core are in section 3.
Where the part that covers a fault is not built yet, its row says so. The
review of the signed-off design and of the plan of its second revision is in
section 6, the review of the present-amplitude detector (E1 to E5) in
section 7, and the review of the three cells drawn last (P1 to P4) in
section 8.

2 Findings
==========

The table below gives each failing case with its severity, the fix and the
test or run that covers it. Figures quoted as results come from the schematic
runs of ``signoff sim`` named in the row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 27 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A crystal started by a step in series with Cm leaves the pin
       difference at Vp(1 − cos ωt), which never crosses zero and drains
       only through Rfb. Duty, ripple and frequency would measure the
       recovery.
     - Breaks the clock rows
     - The motional current starts at its peak from a current source across
       Lm, released in 1 ns, sized by Im = ω(C0 + CL)Ag(C1 + C2)/C2.
       Windows open after 3·Rfb·C1.
     - The crystal writer's test starts a bare crystal this way and checks
       symmetric zero crossings at the asked amplitude. Every transient bench
       states its start amplitude.
   * - R2
     - The pin means fall with amplitude by about nUT·ln I0(Ag/nUT), so XO
       can fall below ground and M0 reaches triode at its current peak.
       NMOS followers and NMOS input pairs on the pins are cut off.
     - Breaks amplitude regulation, detector and squarer
     - C2 is twice C1. The detector and squarer have PMOS inputs. The
       amplitude each code holds is measured rather than assumed.
     - ``make amplitude`` drives the core at 100 mV to 500 mV for codes 2
       to 15 and prints the pin DC levels and the amplitude each code holds.
       It is a design bench outside CI. At tt the held amplitude rises from
       133 mV at code 2 to 480 mV at code 10, in steps of at most 79 mV.
       Section 5 sets the model's held amplitude beside it.
   * - R3
     - The first interval at code 15 ends below the threshold while the
       crystal grows, and stepping up wraps the code to 0. Re-enabling
       while the crystal rings, and reading AMP_OK before the detector is
       biased, give the same failure.
     - Breaks the function
     - The search holds code 15 until an interval ends with AMP_OK high,
       ignores AMP_OK for the first interval after DET_EN rises, saturates
       the code, and the detector output is low while unbiased.
     - The search's own test bench, the self-checking logic bench around
       an amplitude model (cases slow start, EN toggled while ringing,
       AMP_OK stuck high and stuck low) and the Icarus reset test
       (logic_bench and logic_reset).
   * - R4
     - The search decides before the amplitude settles, so descending alone
       ends below the rows at the shorter waits.
     - Breaks amplitude and rneg_calibrated
     - Descend while AMP_OK, then climb one step per interval until an
       interval ends with AMP_OK high. Calibrate at the 1 s wait with a
       300 mV threshold.
     - The logic bench's overshoot case at the 250 ms wait, and the model
       calibration at every corner (amplitude and rneg_calibrated).
   * - R5
     - The only clock is the crystal, so a code that stops the crystal, or
       flops left arbitrary at power-up, stop the logic for good.
     - Breaks the function
     - Asynchronous reset on EN low or AWAKE low, released in step with the
       clock. Floor code 2. The manual code is combinational and clamped to
       the floor.
     - zin prints Rneg at the floor code at every corner (103 kΩ at tt,
       83 kΩ at ss). The search's own test bench covers the clamp.
   * - R6
     - At the 1 ms wait the transistor run only descends, so climb, hold
       and detector-off never run on transistors, and the settled code was
       not printed.
     - Missing evidence
     - The run prints ``settled_code`` and the time SETTLED rises. Climb
       and hold are shown by the logic bench and the calibration.
     - run at tt settles at the floor code after 13.7 ms. The logic bench
       covers climb and hold, and the calibration ends after a climb.
   * - R7
     - Successive clock edges see opposite halves of the ripple, so the
       period moves by four times the edge shift. A squarer built to 16 mV
       input-referred gives about 780 ns.
     - Breaks period_deviation
     - 25 ns per edge, which is 2 mV input-referred for a 30 mV supply
       step.
     - ripple at every corner (11.5 ns at tt).
   * - R8
     - A fixed supply sensitivity in ppm per pF misses the fall of CL with
       gm and prints 2.4 ppm where the true shift is 4.2 ppm.
     - A failing supply_shift passes
     - The shift is computed per code from the two load capacitances. The
       DAC is cascoded for at most 2 % current change across the supply.
     - The impedance tests check the exact formula on two known
       capacitances. zin prints the DAC current change (0.12 % at tt,
       0.16 % at ss).
   * - R9
     - One model calibration at the 1 s wait needs 11 s to 15 s of crystal
       time, far over the CI budget at the planned integration.
     - Breaks the 30 minute CI target
     - Trapezoidal integration at 50 points per cycle in model runs, and the
       agreement check moved to its own short bench.
     - Not built with the model. The CI time of each transistor bench is
       recorded in the README.
   * - R10
     - Trapezoidal integration pulls an LC by −(2π/N)²/12, which at 200
       points per cycle fails clock_search at ss. Settling through Rfb
       multiplies the cost of the clock bench.
     - Breaks clock_search at ss
     - At most 100 ns steps, and 50 ns where the frequency is measured.
     - The clock, ripple and run decks state their step.
   * - R11
     - The reference current scales with T/R, so code 15 at ss keeps only
       12 % margin over 500 kΩ and code 2 at ff sits at the 150 kΩ edge.
     - Costs margin
     - Unit current of 8.5 nA and a 300 mV threshold.
     - zin at every corner (587 kΩ at ss) and rneg_calibrated at every
       corner.
   * - R12
     - A MOS feedback resistor with a fixed gate bias conducts mostly at the
       deeper valley, which is XI's, so XI sits about 125 mV above XO at
       270 mV. The duty cycle moves by 10 points before any mismatch.
     - Breaks duty
     - CC1 and CC2 couple the XI and XO swings onto the resistor's gate, so
       both valleys conduct alike. The mean offset is a row of its own,
       at most 60 mV.
     - pin_mean_offset from the clock bench, at most 34 mV over the three
       corners. The amplitude bench at tt reads at most 90 mV between the
       pin means, at code 2 with a 490 mV drive.
   * - R13
     - The run and calibrate rows pass when the search never leaves code 15,
       because code 15 is within the frequency limit.
     - A failing search passes
     - The run check fails unless the code walks one step at a time from 15
       to the floor, or ends after a climb, with SETTLED risen and the code
       still after it.
     - Tests of the run check with a search stuck at 15 and one stuck above
       the floor. The calibrate command applies the same check to both of
       its calibrations.
   * - R14
     - Duty and ripple judged at 270 mV miss the lower amplitudes that the
       amplitude row accepts down to 200 mV, where the crossing slope is
       lower.
     - Breaks duty and period_deviation at low amplitude
     - The clock and ripple benches also run at 200 mV, which tightens the
       crossing budget to 1.5 mV input-referred.
     - duty_low_amplitude and period_deviation_low_amplitude (53.7 % and
       5.0 ns at tt).

3 Whole circuit and drawn core
==============================

The table below gives the findings of the review of the whole circuit at
typical (L1 to L5) and those met while the corners, mismatch and the drawn
core were closed (D1 to D3), with the fix and the run that covers each.
Figures come from ``signoff sim`` runs of the benches named, with the core
(xo_pierce, xo_dac, xo_loadcap) as the extracted layout and the other blocks
as schematics, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 27 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With the detector enabled and XI held still at 0.30 V, AMP_OK
       ended high in 7 of 30 fixed-seed samples at tt. The detector bench
       below, with XI at 0.2 V, found 1 of 30 high and five more tripping
       between 150 mV and 270 mV. The comparator's low output is its tail
       voltage, about 0.5 V, where the current-starved inverter after it
       has no defined switching point.
     - Breaks amplitude and rneg_calibrated
     - A PMOS common-source second stage (MIP 0.42/4) from a two-unit
       source on PB against a one-unit sink on DBIAS. It trips with OUT
       about 0.5 V below VDD, far from both comparator levels.
     - detector_low_at_zero and detector_high_at_full, 30 samples at tt,
       ss and ff: every sample low at zero swing and high at 500 mV.
   * - L2
     - No bench could fail a detector stuck high, since the run reads
       "good" at every interval either way.
     - A broken detector passes every row
     - A detector bench of its own: XI driven through 10 kOhm at 0.2 V
       (the pin mean near the threshold), the swing ramped from 0 to
       500 mV over 8 ms after 2 ms at rest. It costs 5 s of CPU per run.
     - detector_threshold (230 mV to 390 mV, every corner) and
       detector_threshold_sigma (at most 10 mV over 30 samples): 308 mV at
       tt, 278 mV at ss and 354 mV at ff, sigma 5.3 mV, 5.1 mV and 5.6 mV
       (CI run of commit be7c721).
       The planted fault of the comparator's mirror moves the threshold to
       202 mV at tt and 183 mV at ss.
   * - L3
     - The threshold rises with absolute temperature, 275 mV at ss to
       355 mV at ff, which is wider than the plan's mismatch window.
     - Costs amplitude margin
     - None needed. The held amplitudes of section 4 stay 81 mV and
       104 mV inside 200 mV to 500 mV with the threshold at its nominal
       value and at 3 sigma, more than the 30 mV margin under which the
       threshold's temperature dependence would be trimmed.
     - ``make amplitude`` at tt, ss and ff on the extracted core, section
       4, and the model calibration at every corner, section 5.
   * - L4
     - The detector's mean reference followed a 50 mV fall of the XI mean
       with a 63 % time of 1.0 s at ss, as long as the calibration's wait.
     - Biases the calibrated code
     - The pseudo-resistor MR1 and MR2 went from 1/4 to 4/1, and the model
       carries the time constant. Under a 300 mV swing it is 1.27 s at tt,
       2.36 s at ss and 0.14 s at ff, from the mean's drift over 2.5 ms
       started 50 mV either side of XI. A 100 ms run at tt confirms it
       (3.5 mV of a 50 mV offset recovered). The figures of 67 ms at tt and
       50 ms at ff given here before were wrong.
     - The calibrate command measures the time constant at each corner and
       prints it as mean_tau_ms. Section 5 gives its effect.
   * - L5
     - The feedback resistor measured 61 MOhm to 127 MOhm, not the
       schematic comment's 0.3 GOhm, and the transient windows opened
       after 5 ms.
     - Comment false, CI time
     - The comment now gives the measured values. The pin means after a
       full swing is switched on take 4.5 ms to settle at ss, not 0.5 ms,
       so the clock and ripple benches run twice. A first run of 2.5 ms
       with 400 ns steps, started near the final means, finds the
       large-signal pin means within 1 mV, and the second run starts there
       and measures from 2 ms. Duty agrees within 0.03 points and the mean
       offset within 0.3 mV with the single 6.3 ms run. The frequency reads
       up to 11 ppm higher (ss), which is the residual transient of both
       runs. The run bench now stops at 15.5 ms, 55 periods after SETTLED.
     - clock and ripple at every corner. CI time per bench in the README.
   * - D1
     - The first drawing of xo_loadcap extracted 7 % above the schematic,
       which cut the floor code to 76.4 kOhm at ss.
     - Costs floor-code margin
     - Units of 30 x 23 um, so the drawn cell meets the design's pin
       capacitances (C1 4.52 pF, C2 8.91 pF extracted at tt).
     - c2_c1_ratio in xo_loadcap's own sign-off, zin at every corner.
   * - D2
     - At floor code 2 the negative resistance under mismatch fell to
       71.8 kOhm in one sample at ss devices, 1.98 V and 70 °C, under the
       75 kOhm (1.5 Rs) that keeps the only clock running. At typical the
       worst of 30 samples was 84.0 kOhm.
     - Can stop the crystal
     - The floor code is 3 in the search logic and in every bench.
     - rneg_floor_code at every corner (129 kOhm at ss) and
       rneg_floor_code_mismatch over 30 samples at tt (at least
       127.7 kOhm), CI run of commit be7c721. The crossings record reads at
       least 88.8 kOhm with 5 samples at each crossing.
   * - D3
     - The DAC's monotonicity under mismatch was not shown.
     - The search assumes each step raises the amplitude
     - Common-centroid unit array with dummies at its ends.
     - dac_monotonic, 30 samples at tt: the smallest step from code 3 to
       15 is at least 0.27 of the mean step (CI run of commit be7c721).

4 Held amplitude and threshold
==============================

The held code c satisfies A(c - 1) < threshold <= A(c), so the held
amplitude lies between the threshold and the next code's step above it. The
table below gives the amplitude that each code holds, where the core's
negative resistance falls to Rs, from ``make amplitude`` (the drive bench of
the core at 100 mV to 500 mV) on the extracted core of commit 8771efb at each
corner.

.. list-table::
   :header-rows: 1

   * - Code
     - tt (mV)
     - ss (mV)
     - ff (mV)
   * - 2
     - 134
     - below 89
     - 182
   * - 3
     - 213
     - 164
     - 259
   * - 4
     - 277
     - 229
     - 302
   * - 5
     - 327
     - 281
     - 358
   * - 6
     - 362
     - 323
     - 396
   * - 7
     - 390
     - 352
     - 435
   * - 8
     - 428
     - 385
     - 476
   * - 9
     - 457
     - 413
     - 507
   * - 10
     - 480
     - 435
     - above 519
   * - 11
     - above 481
     - above 448
     - above 518
   * - 12
     - above 481
     - above 448
     - above 517
   * - 13
     - above 480
     - above 447
     - above 516
   * - 14
     - above 479
     - above 446
     - above 515
   * - 15
     - above 478
     - above 446
     - above 514

The threshold and the held amplitude at each corner follow in the next
table, with the threshold at its nominal value and at 3 sigma of its
mismatch run (30 samples), both from the detector bench in the CI run of
commit be7c721. Codes 11 to 15 hold more than the drive bench's
500 mV reaches, and code 2 lies below the floor code 3.

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold (mV)
     - Sigma (mV)
     - Held code and amplitude, -3 sigma
     - Nominal
     - +3 sigma
   * - tt
     - 308
     - 5.3
     - 5, 327 mV
     - 5, 327 mV
     - 5, 327 mV
   * - ss
     - 278
     - 5.1
     - 5, 281 mV
     - 5, 281 mV
     - 6, 323 mV
   * - ff
     - 354
     - 5.6
     - 5, 358 mV
     - 5, 358 mV
     - 6, 396 mV

The held amplitude therefore stays between 281 mV and 396 mV, 81 mV above
200 mV and 104 mV below 500 mV. The largest step above the floor code is
65 mV (code 3 to 4 at ss). The thresholds come from the detector bench with
XI held at a constant mean, so the lag of the mean reference (L4) and the
crystal's own settling are not in these figures. The amplitude row itself is
judged by the model calibration of section 5.

5 Model, calibration and logic
==============================

The Verilog-A model of the sustaining amplifier and the detector is fitted at
each corner to block simulations of the extracted core and the schematic
detector, and runs the whole amplitude loop with the search co-simulated. The
table below gives the faults met while it was built, with the fix and the run
that covers each. Figures come from the ``.ci/run`` named in section 6 unless
a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 27 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A model whose feedback pair is a linear conductance held 304 mV at
       code 7 in a tt calibration, where the transistors' drive bench holds
       390 mV, and calibrated two codes high. The pair's conductance at the
       crystal frequency saturates within a few tens of millivolts, and it
       rectifies, which lifts the XI mean above XO's.
     - Biases the calibrated code and the power
     - The pair's conductance saturates as a tanh of the pin swing, and a
       square-law term carries the rectified current. Both are fitted at
       each corner to one transistor run of the core under the crystal's
       drive current at code 6 and 300 mV. At ff even a fully saturated
       pair leaves the model about 5 % short (73 kOhm against 77 kOhm), and the nearest swing is
       taken.
     - calibrate at every corner. The held amplitudes of the model and of
       the transistors' drive bench are compared in the table below.
   * - M2
     - The detector's 30 mismatch samples gave one threshold, because
       ngspice keeps the first of two .param lines of one name and the
       header's switch was off.
     - A sigma of zero passes any spread
     - Each sample's header carries its own switch and seed lines, and the
       command fails unless the header holds exactly one of each.
     - detector_threshold_sigma (5.3 mV at tt, 5.0 mV at ss, 5.6 mV at ff).
   * - M3
     - From a 1 mV kick the search stayed at code 0 and the crystal
       decayed. Verilator sees no edge in a reset level held from time zero,
       so the asynchronous reset never ran.
     - A start-up record of a dead circuit
     - The d_cosim library is built with Verilator's initial edges on, as
       the flops are level-sensitive on silicon, and the model deck pulls
       reset_n low after 1 us.
     - startup at ss: the clock runs after 35 ms and SETTLED rises at
       4.09 s.
   * - M4
     - The mean reference's time constant is 1.27 s at tt and 2.36 s at ss
       (section 3, L4). During the climb the lagging mean overstates the
       amplitude, so the search can hold a code whose amplitude lies under
       the threshold. At ss with the offset at +3 sigma the held code 5
       keeps 288 mV against a threshold of 293 mV.
     - Costs amplitude margin
     - This finding first called it a cost of margin that needed no fix,
       which was wrong. The held code's amplitude lay under the detector's
       own threshold in 4 of 6 corner and offset cases (S2 in section 6).
       The fast mean reference (S1) and the floor rule (V4) repair it.
     - held_margin at every corner and both offsets, section 6.
   * - M5
     - Each clock edge into the co-simulated search is a breakpoint of the
       analog solver, so the search's clock costs 40 % of a model run, and
       a first CI with the model took 155 CPU-minutes.
     - CI time
     - Model runs use reltol 1e-2 at about 50 points per cycle, which gave
       the same walk of codes and a held amplitude within 1.5 mV of
       reltol 1e-3 at ss. Clock runs that judge the duty cycle alone take
       100 ns steps, and the detector's mismatch set takes 2 us steps.
     - CI time per bench in the README.
   * - M6
     - The start-up settles in 4.09 s at the 250 ms wait, over the stretch
       limit of 4 s. The descent takes 14 intervals from code 15, and
       shorter waits hold too low a code.
     - Stretch row missed
     - None. The stretch row gates nothing and is printed unmet.
     - startup_settle.
   * - M7
     - Releasing manual with no clock edge after asserting it resumes the
       search where it stood rather than at code 15.
     - The search resumes part way
     - None needed, since a resumed search still descends and climbs to a
       code that reads good. The logic bench does not cover it.
     - Not covered.

The model's held amplitude after calibration is set beside the amplitude that
the same code holds in the transistors' drive bench (section 4) in the
following table. The model comes within 24 mV of the transistors at every
held code, lowest at ff, where even a fully saturated feedback pair leaves it
short (M1).

.. list-table::
   :header-rows: 1

   * - Corner and code
     - Model (mV)
     - Drive bench (mV)
   * - tt, code 4
     - 281.7
     - 277
   * - tt, code 5
     - 318.5
     - 327
   * - ss, code 5
     - 288.3
     - 281
   * - ff, code 5
     - 335.9
     - 358
   * - ff, code 6
     - 373.6
     - 396

6 Second revision
=================

The signed-off design was reviewed again (S1 to S8), and so was the plan of
its second revision (V1 to V5). The table below gives each finding with its
fix and the run or test that covers it. Figures come from the run named in
section 7. Three findings belong to the fast search mode and the IP's total
power, which this revision does not build, and their rows say so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 27 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The mean reference followed the XI mean with a time constant of
       1.27 s at tt, 2.3 s at ss and 0.14 s at ff, while the search decides
       every 250 ms or 1 s, so the held code depended on the run's history
       and on the simulator's options.
     - Breaks the search's meaning
     - Two transconductor followers in series replace the pseudo-resistor.
       The first, a 1/4 PMOS pair on a 1.4 nA tail with a stacked NMOS
       mirror, slews CA (2 pF) as a tanh of XI less its own node, so it
       does not rectify the swing. The second filters its ripple onto CM.
       Both are biased from DBIAS.
     - detector_mean_tau at 500 mV of swing (1.25 ms at tt, 1.94 ms at
       ss, 0.77 ms at ff, at most 25 ms), detector_mean_ripple (at most
       0.17 mV peak to peak) and detector_mean_error_200mv and _500mv (at
       most 2.2 mV). The start-up at ss holds code 5 at 4.08 s after 16
       intervals both in CI and with ``make startup CORNER=ss``.
   * - S2
     - The held code's amplitude lay under the detector's own threshold at
       the same offset in 4 of 6 cases, by up to 9.8 mV at tt.
     - The search holds a code its detector rejects
     - Follows from S1 and V4. The model's comparator averages the mean
       less the valley over 0.5 ms and trips at that average's value at the
       threshold, with the mean's error in it, so the model's own threshold
       is the circuit's.
     - held_margin, at least 0 mV at every corner and both offsets:
       9.3 mV at ff, 27.5 mV at ss and 33.9 mV at tt at the worst offset.
   * - S3
     - The logic bench drives the search from amplitudes typed in from one
       tt run, not from the model.
     - The bench checks a copy of old figures
     - Not built in this revision. It comes with the fast search mode.
     - Not covered.
   * - S4
     - Magic counted 60.7 fF per load unit from the metal4 over the whole
       top plate, and the units had been shrunk to meet that figure, so the
       real C1 and C2 were about 4 % low.
     - Frequency pulled by about +6 ppm
     - Each top plate is contacted through one column of via3 under a
       0.33 um metal4 strap cut back to 4 um, and the units are 30 x
       24.82 um, sized for the kit's area and perimeter value.
     - unit_error on the single drawn unit (xo_loadcap_unit): 0.02 %,
       0.09 % and 0.26 % at tt, ss and ff, at most 0.5 %.
   * - S5
     - Metal5 tracks of each pin crossed the other pin's top plates and
       added 47.8 fF from XI to XO.
     - Costs 2 % of the negative resistance
     - XI and XO run in channels between the units, and neither crosses a
       plate of the other.
     - xi_xo_coupling in xo_loadcap's own sign-off: 0 fF extracted, at
       most 5 fF.
   * - S6
     - Code 15 read 497.7 kOhm at ff devices with high passives, 1.98 V and
       70 C, and 453.2 kOhm in the worst of 30 samples.
     - A crossing case missed
     - The DAC unit's source device is 2.3 um long instead of 3 um, which
       raises every code's current by 24 %. The reference is unchanged.
     - The crossings record: 600.4 kOhm nominal and 548.5 kOhm in the
       worst of 30 samples against the repaired load array. The floor
       code reads 110.0 kOhm in the worst sample there.
   * - S7
     - The power row counts the analog blocks alone, and the logic's clock
       runs on after SETTLED.
     - Power understated by up to 37 %
     - Not built in this revision. It comes with the gated clock and the
       IP's total power.
     - Not covered.
   * - S8
     - The documents said 14 intervals where the ss record has 16.
     - A document says more than was run
     - startup counts the intervals from DET_EN's rise to SETTLED in its
       record and prints them.
     - startup at ss prints intervals = 16.
   * - V1
     - The successive-approximation mode can hold a code under the
       threshold and miss its settle time.
     - Breaks the held margin of that mode
     - Not built in this revision. The mode is not in the logic yet.
     - Not covered.
   * - V2
     - A mean element that conducts exponentially one way rectifies the
       swing, and a mean clocked at both edges moves with the duty cycle.
     - Breaks the detector
     - The first follower's output is a tanh of XI less its node, odd in
       the swing, and the mean is not clocked. Its mirror is stacked four
       high so that the pull-up and pull-down currents match within 0.01 %
       across the XI mean.
     - detector_mean_error_200mv and _500mv at every corner, and the
       threshold rows.
   * - V3
     - With the units sized for the kit's value and Magic's extra kept, the
       crossing case would read about 490 kOhm worst of 30.
     - A binding row blocked
     - The strap of S4, and the DAC length chosen against the extracted,
       repaired array.
     - unit_error, rneg_max_code at every corner, and the crossings record
       (S6).
   * - V4
     - At the 1 s wait a descent that reaches the floor reads a falling
       amplitude and holds the floor under the threshold.
     - Breaks the held margin
     - The floor is held only after high readings spanning 3 s at the
       250 ms and 1 s waits, 12 and 3 readings. The 32-cycle and 512-cycle
       waits take 3 readings, about 3 ms and 47 ms. A low reading there
       starts the climb.
     - The logic bench's cases "floor reached on a falling amplitude" and
       "floor held after 3 s of high readings", the RTL testbench, and
       held_margin.
   * - V5
     - The revision's power and CPU budgets did not close.
     - Budgets
     - The CPU share of every bench is measured on a clean clone and given
       in the README. The clock bench's duty-only runs take a 16-period
       window from 1.2 ms, which reads within 0.09 points of the 40-period
       window from 1.5 ms and saves 30 % of each. The power table is not
       built in this revision.
     - The README's CPU table.
   * - D4
     - The detector's threshold read on a rising ramp lay 5 mV to 20 mV
       above the level that holds AMP_OK high in a steady swing, since the
       comparator lags the ramp.
     - Overstates the threshold
     - The nominal threshold is the mean of the crossings of a ramp up to
       500 mV and back down at the same rate. The mismatch set keeps the
       rising ramp, whose lag barely differs between samples.
     - detector_level_above and detector_level_below: AMP_OK is high 5 mV
       above that threshold and low 5 mV below it at every corner.

7 Present-amplitude detector
============================

The detector, the search RTL, the logic bench, the load array's coupling row
and the CI's cost were reviewed again (E1 to E5). The table below gives each
finding with its fix and the run or test that covers it. Figures come from
the runs named in section 9. E2, the logic bench's amplitudes typed in from
an early run, belongs to the fast search mode, which this revision does not
build.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 27 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - After DET_EN rises from the off operating point, AMP_OK reads high
       for about 2.4 ms at tt while the mean reference's mirror gate
       charges from the 1.4 nA tail, and the search took its first reading
       1.9 ms after the enable at the 32-cycle wait.
     - A "good" reading of an amplitude under the threshold
     - The search's blank lasts at least 128 cycles, so its first reading
       comes 158 cycles (4.82 ms) after the enable at the shortest wait and
       one interval later at the others.
     - detector_valid_time, swings 10 mV under and over the threshold from
       the off operating point (2.41 ms at tt, 3.05 ms at ss, 1.95 ms at ff,
       at most 3.8 ms). The logic bench's envelope reads high for 3.8 ms
       after each enable, and its wait_select cases assert and print the
       first reading after reset and after a manual release at every wait.
       The RTL testbench checks the blank at every wait. The detector bench
       was also run with the XI mean at 0.22 V, as in the review, outside
       CI, with the same valid times within 0.01 ms.
   * - E2
     - The logic bench drives the search with amplitudes per code typed in
       from an early tt run.
     - Checks a copy of old figures
     - Not built in this revision. The fast search mode takes it.
     - Not built.
   * - E3
     - The xi_xo_coupling row reads 0 fF at every corner, and no planted
       case showed that it can see an XI track over a C2 unit.
     - A row that may be unable to fail
     - The planted layout fault loadcap_xi_over_c2 steps XI across a C2
       plate. Magic's extraction reads 0.082 fF from XI to XO with it,
       since it does not count capacitance to the MIM top plate, so the
       fault stands open with a reason that starts with 'tool:'.
     - The fault in the load array's sign-off, open on the pending list,
       and tests/test_loadcap_layout.py, which traces each pin's metal5 to
       its plates in KLayout and finds 39.7 um2 of XI over a C2 plate with
       the patch and none without it.
   * - E4
     - The floor rule's comments said its high readings span about 3 s at
       each wait.
     - A comment says more than the design does
     - The RTL, the logic bench's reference, the datasheet, the README and
       this review now say 3 s at the 250 ms and 1 s waits, and about 3 ms
       and 47 ms at the 32-cycle and 512-cycle waits.
     - Reading the RTL.
   * - E5
     - The trapezoidal integrator's frequency warp, about -(wh)^2/12, sat
       in every transient frequency figure and blocked longer steps.
     - A figure partly the solver's
     - A reference crystal on ideal 6 pF capacitors rings beside the
       circuit in the same transient, with the same time steps, in the
       clock, run and ripple benches. Its offset from its exact frequency
       (32767.9974 Hz from the model's values) is the warp, and the figure
       is the circuit's raw frequency less it. Each deck prints the raw
       figure, the warp and the corrected figure.
     - The clock bench at tt reads -13.70, -13.79 and -13.26 ppm corrected
       with 50 ns, 100 ns and 200 ns steps, where the raw figure moves from
       -22.11 to -137.63 ppm. The run bench at ss reads -33.40 ppm with
       50 ns steps and -29.01 ppm with the 200 ns steps that it now takes,
       within the 8 ppm spread of its own window. tests/test_warp.py checks
       the correction.

Two observations of this revision are left open. In the calibration at ff
with the offset at +3 sigma, the model's AMP_OK at the deciding reading lies
within about 0.5 mV of amplitude of the logic's input threshold, since the
model's detector trips 3.9 mV later at 50 points per cycle than at a
converged step. At 25 to 45 points per cycle the held code there is 6, not 5.
The held margin row measures against the transistors' threshold and does not
see this. And a whole-circuit run from 250 mV of gate amplitude at tt held
code 0, since the co-simulated search's state flops were not reset (failure
note 41), so the first reading after the enable was not checked in the whole
circuit from an amplitude under the threshold.

8 Reference, detector and squarer drawn
=======================================

The reference, the detector and the squarer were reviewed before they were
drawn (P1 to P4). The squarer and the reference showed no fault. The
detector's mean path turned a few femtofarads of its own wiring into more
than its 5 mV error budget, so it was changed before it was drawn, and all
six leaves are now drawn and extracted in every whole-circuit run. The table
below gives each finding with its fix and the run or test that covers it.
The figures come from the runs named in section 9.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 27 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The first mean transconductor's tail TA follows the XI valley, and
       at 1.4 nA its capacitance turned into mean error: 5 fF on TA moved
       the mean error at 500 mV by -7.87 mV at tt, -14.39 mV at ss and
       -4.35 mV at ff.
     - The mean-error rows on the extracted detector
     - The first tail is six 1/8 units, about 8.5 nA at tt, with CA at
       40 x 40 um. The comparator's tail and second-stage sink were
       lengthened to fund it within the 30 nA current row (failure notes 44
       and 45). TA is drawn as one shared source diffusion of MIA and MFA
       with a short metal1 column between VDD shields, 2.54 fF in all
       extracted, so the cell keeps a budget of 3 fF on TA.
     - The detector bench's parasitic parameters on the schematic: 5 fF
       on TA moves the mean error by -0.68 mV, -1.09 mV and -0.57 mV at
       tt, ss and ff, and 3 fF by -0.38 mV, -0.62 mV and -0.33 mV. The
       mean-error rows on the extracted cell in CI, and quartz/couplings.py
       with tests/test_detector_layout.py on the extracted TA.
   * - P2
     - PB biases every PMOS source at about 10 MOhm. 0.5 fF from XI to PB
       moved the mean error by -3.59 mV at tt, and 0.5 fF from TA to PB
       by -2.07 mV. Magic sees no capacitance to a MIM top plate.
     - The mean-error, ripple and threshold rows
     - PB is bypassed to VDD by a 3.3 pF MIM (CPB), whose cost to the
       enable is in the valid-time row. XI enters on the follower side and
       runs only along the gate row of MV and MIA, and no XI or TA metal
       lies over a MIM plate of the cell.
     - 0.5 fF from XI to PB and from TA to PB now move the mean error by
       at most 0.53 mV and 0.30 mV at any corner on the schematic. The
       extracted couplings are 0.225 fF from XI to PB, 0.335 fF from TA to
       PB and none from XI to XM, printed by CI against their budgets. The
       KLayout check in tests/test_detector_layout.py finds no XI or TA
       metal over a plate, and catches a planted XI track into CA.
   * - P3
     - A clock in step with the XI crossings, 0.2 fF into PB and 1 fF
       into DBIAS, moved the mean error by +3.27 mV at tt and the threshold
       by -2.04 mV to -2.63 mV, and no row could see it.
     - Threshold and mean error on silicon
     - CPB on PB and a 0.8 pF MIM (CDB) from DBIAS to VSS. CLK is not a
       net of the detector, and the squarer's CLK leaves on its east side,
       away from the detector.
     - The detector bench's aggressor case and its rows
       detector_aggressor_mean_shift (at most 1 mV) and
       detector_aggressor_threshold_shift (at most 2 mV): the mean error moves by -0.11 mV, -0.18 mV and
       +0.07 mV at tt, ss and ff, and the threshold by -0.11 mV, +0.10 mV and
       -0.13 mV.
   * - P4
     - The mean mirror MDA/MOA turns a threshold difference between its
       stacks into mean error at about 9 mV per mV, and a placement that
       put the stacks apart would pass CI.
     - The threshold sigma on silicon
     - MDA with MOA as one interleaved common-centroid row of their eight
       units with dummies and the same metal over both, and MIA with MFA
       and MIB with MFB as adjacent pairs. The valley follower MV, the
       largest single term of the threshold's spread, went from 0.42/4 to
       0.84/8 and MM from 4/4 to 2/8 (failure note 52).
     - The README's matching table, and detector_threshold_sigma on the
       extracted cell, 7.74 mV, 7.56 mV and 7.94 mV at tt, ss
       and ff.

Two findings were met while drawing. The calibration's mismatch set and the
detector bench read AMP_OK and started the threshold ramp 1.95 ms after the
enable, before the drawn detector is valid, so 10 of 30 samples at ss read
high at zero swing. They now read just after the search's first reading at
the shortest wait, 4.85 ms after the enable (failure note 53). And the
comparator, with its tail at 1.5 nA, lags the 62.5 mV/ms ramp by 20 mV to
35 mV, more on the rise, so the mean of the ramp's crossings at ff lay
5.6 mV above the level that a steady swing sees. The detector bench now
takes its threshold from a second ramp at 2 mV/ms across the first one's
figure, and the level rows 5 mV either side of it hold at every corner.

All the detector's parasitics at their budgets together, on the schematic,
move the mean error at 500 mV by -1.50 mV, -1.94 mV and -1.38 mV at tt, ss
and ff, and the threshold by +0.72 mV to +0.80 mV. The drawn cell's own
parasitics together, its extraction against the schematic, move them by
-0.57 mV, -0.68 mV and -0.53 mV at tt, ss and ff, and the threshold by
+0.29 mV, +0.19 mV and +0.06 mV.

9 Runs
======

The figures of section 5 come from the ``.ci/run`` of commit 31beaca on a
clean clone, which ended in SIGNOFF PASS for the IP and for each drawn cell.
The mean reference's time constants and the 100 ms check of L4 come from
short design runs of the detector at each corner on the same netlists,
outside CI.

The figures of section 6 come from the ``.ci/run`` of commit 5e0fbd4 on a
clean clone, which ended in SIGNOFF PASS for the IP and for each drawn cell.
The crossing figures of S6 come from ``signoff sim`` of zin at
that crossing with 30 samples on commit 1f4b7b0 and from ``make crossings``
on commit d5329c1. The start-up of S1 was also run as ``make startup
CORNER=ss`` on commit d5329c1. The ramp lag of D4 comes from design runs of
the detector at tt, ss and ff with steady swings 5 mV to 25 mV under the
rising ramp's figure, outside CI.

The figures of section 7 come from the ``.ci/run`` of commit 519978e on a
clean clone, which ended in SIGNOFF PASS for the IP and every drawn cell but
the load array, whose sign-off ended in SIGNOFF OPEN with only the planted
fault of E3 open. The valid times at an XI mean of 0.22 V come from
``signoff sim`` of the detector bench at each corner on commit 1884573. The
frequency figures at two and three step settings come from ``signoff sim`` of
the clock bench at tt and the run bench at ss, one run each, on the branch
that added the correction, and the overlap of E3 from the layout test.

The figures of section 8 come from the ``.ci/run`` of commit ee79bc7 on a
clean clone held to two cores, which ended in SIGNOFF PASS for the IP and
every drawn cell but the load array, whose sign-off ended in SIGNOFF OPEN
with only the planted fault of E3 open. The sensitivities before the change
come from ``signoff sim`` of the detector bench of this revision, with one
parasitic parameter set, on the schematic of commit c5aabe4, and those after
it from the same runs on the schematic of commit ae9cbc9 with the detector's
layout key removed. The threshold sigma of the first extracted cell and the
squarer's bench times come from design runs outside CI. That run took 156.2
CPU-minutes, over the budget of 150 (the README, section 5).
