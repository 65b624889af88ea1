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
Where the part that covers a fault is not built yet, its row says so, and the
part stands on the sign-off's pending list.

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
       The comparison with the model waits for the model.
   * - R3
     - The first interval at code 15 ends below the threshold while the
       crystal grows, and stepping up wraps the code to 0. Re-enabling
       while the crystal rings, and reading AMP_OK before the detector is
       biased, give the same failure.
     - Breaks the function
     - The search holds code 15 until an interval ends with AMP_OK high,
       ignores AMP_OK for the first interval after DET_EN rises, saturates
       the code, and the detector output is low while unbiased.
     - The search's own test bench covers the hold and the saturation. The
       self-checking bench around the model and the Icarus reset test are
       not built.
   * - R4
     - The search decides before the amplitude settles, so descending alone
       ends below the rows at the shorter waits.
     - Breaks amplitude and rneg_calibrated
     - Descend while AMP_OK, then climb one step per interval until an
       interval ends with AMP_OK high. Calibrate at the 1 s wait with a
       300 mV threshold.
     - The search's own test bench covers the climb. The model calibration
       at every corner is not built.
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
     - run at tt settles at code 2 after 14.7 ms. The logic bench around the
       model is not built.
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
     - zin at every corner (587 kΩ at ss). The calibration is not built.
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
       the floor. The calibrate command is not built, and its pending item
       carries the rule that SETTLED rises in both calibrations.
   * - R14
     - Duty and ripple judged at 270 mV miss the lower amplitudes that the
       amplitude row accepts down to 200 mV, where the crossing slope is
       lower.
     - Breaks duty and period_deviation at low amplitude
     - The clock and ripple benches also run at 200 mV, which tightens the
       crossing budget to 1.5 mV input-referred.
     - duty_low_amplitude and period_deviation_low_amplitude (53.7 % and
       5.0 ns at tt).
