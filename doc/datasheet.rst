=====================================================
javel-quartz 32.768 kHz Pierce crystal oscillator
=====================================================

1 Description
=============

javel-quartz is a 32.768 kHz Pierce crystal oscillator for the sleep timer of
a low-energy radio, on SKY130 with 1.8 V devices. It runs from one supply of
1.62 V to 1.98 V over 0 °C to 70 °C, with the crystal and its load on two
pins.

While EN is low, or while the reference is not yet awake, the search logic is
held in reset at code 15, so the core starts at full transconductance. Once
the crystal clock runs, the search lowers the core current one code at a time
while the amplitude detector reads the crystal amplitude as good, climbs back
one code at a time if it overshoots, and holds the first code that keeps the
amplitude above the detector threshold. It then switches the detector off and
asserts SETTLED. The search never goes below the floor code 3, which sustains
the crystal at every corner, since the crystal clock is the only clock of the
logic.

The clock is squared from the difference of the two crystal pins, XI against
XO, so supply ripple moves both inputs together and barely moves the
crossing. The load capacitors are placed on chip, C2 on XO about twice C1 on
XI, which halves the swing on XO.

2 Block diagram
===============

The block diagram below shows the signal flow. The core is xo_pierce, xo_dac
and xo_loadcap, and the search xo_search is digital logic beside the analog
macro.

.. code-block:: text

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

3 Pins
======

The analog macro xo_analog has the ports in the following table. CODE0 is the
least significant bit of the code.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - Supply, 1.62 V to 1.98 V
   * - VSS
     - supply
     - Ground
   * - EN
     - input
     - Enable, active high. While it is low every branch is off and RESET_N
       is low.
   * - CODE0 to CODE3
     - input
     - Core current code from the search, 0 to 15
   * - DET_EN
     - input
     - Amplitude detector enable from the search
   * - XI
     - analog
     - Crystal pin on the gate of M0, loaded by C1
   * - XO
     - analog
     - Crystal pin on the drain of M0, loaded by C2
   * - AMP_OK
     - output
     - High while the XI amplitude is above the detector threshold, low
       while the detector is off. Valid within 3.8 ms after DET_EN rises, and
       may read high before that
   * - CLK
     - output
     - Rail-to-rail clock squared from XI against XO
   * - AWAKE
     - output
     - High once the reference has started
   * - RESET_N
     - output
     - EN and AWAKE, the reset of the search

The search xo_search has the ports in the following table. Its reset is
asynchronous and is released in step with the clock.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Function
   * - clock
     - input
     - Crystal clock, from CLK
   * - reset_n
     - input
     - Reset, active low, from RESET_N
   * - wait_select[1:0]
     - input
     - Length of the wait interval, given in section 6
   * - amplitude_ok
     - input
     - Amplitude good, from AMP_OK, synchronised to the clock
   * - manual
     - input
     - When high, the code follows manual_code and the detector stays off
   * - manual_code[3:0]
     - input
     - Code in manual mode, clamped to the floor code 3 without a clock
   * - code[3:0]
     - output
     - Core current code, to CODE3 to CODE0
   * - detector_enable
     - output
     - Detector enable, to DET_EN, high while the search runs
   * - settled
     - output
     - High once the search holds its code

4 Operating conditions
======================

The specification holds every figure over the conditions in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Typical
   * - Supply VDD
     - 1.62 V to 1.98 V
     - 1.8 V
   * - Ambient temperature
     - 0 °C to 70 °C
     - 27 °C
   * - Crystal series resistance Rs
     - 50 kΩ
     -
   * - Crystal quality factor Q
     - 50000
     -
   * - Crystal shunt capacitance C0
     - 1 pF
     -
   * - Crystal load capacitance CL
     - 3.7 pF, at which it resonates at 32.768 kHz
     -

The testbenches add 1.0 pF of pad, package and board capacitance from each
crystal pin to VSS and 0.2 pF between the pins, which are counted in CL. The
sign-off corners pair slow devices with the low supply and cold, and fast
devices with the high supply and hot, as the following table gives.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Resistors and capacitors
     - Supply
     - Temperature
   * - tt
     - typical
     - typical
     - 1.8 V
     - 27 °C
   * - ss
     - slow
     - high
     - 1.62 V
     - 0 °C
   * - ff
     - fast
     - low
     - 1.98 V
     - 70 °C

5 Electrical characteristics
============================

The negative resistance and the effective load capacitance are read with the
motional arm removed and C0 and the strays kept. An AC current is driven
between XI and XO, Z = V/I is read at 32.768 kHz, the negative resistance is
−Re(Z) and the load capacitance is −1/(ω·Im(Z)) − C0. The supply shift is
the frequency at 1.62 V less the frequency at 1.98 V, so a negative figure
means that the frequency rises with the supply. The supply power is that of
the analog macro xo_analog alone, and the search logic's power is not
included. The Source column says whether a figure comes from the model or
from the extracted layouts of the six leaf cells, whose parasitics are
capacitance only.

.. include:: datasheet/characteristics.rst

The clock frequency figures are the transient's frequency less the warp of
the simulator's trapezoidal integration, which a reference crystal on ideal
load capacitors in the same transient measures. Without that correction they
read 9 ppm to 140 ppm lower, with the step length.

The negative resistance and the load capacitance of every code are shown
below. The load capacitance falls as the transconductance rises, so the
supply shift is set mostly by how much the DAC current moves with the supply.

.. image:: datasheet/zin.png

.. include:: datasheet/zin.rst

6 Calibration and start-up behaviour
====================================

The search counts wait intervals of the crystal clock and decides at the end
of each one. After its reset is released it ignores the first interval, which
lasts at least 128 cycles while the detector settles, and holds code 15 until
an interval ends with AMP_OK high. It then lowers the code one step per interval while AMP_OK is high. At
the first interval that ends with AMP_OK low it raises the code one step per
interval until an interval ends with AMP_OK high, and holds that code. A
descent reaches the floor code 3 while the amplitude is still falling, so the
floor is held only after several high readings there. At the 250 ms wait 12
readings span 3 s, and at the 1 s wait 3 readings do. The 32-cycle and
512-cycle waits also take 3 readings, which span about 3 ms and 47 ms. A low
reading at the floor
starts the climb. Once it holds, it switches the detector off and asserts
SETTLED.

The detector compares the valley of XI with a mean reference that follows
the XI mean within about 2 ms at every corner, so each decision rests on the
amplitude that the crystal has at the end of the interval.

The wait interval is set by wait_select as the following table gives. Only
the longest interval, about twice the crystal's amplitude time constant of
0.49 s, lets the amplitude settle between decisions, so calibration uses it.
The start-up record uses the 250 ms interval, which holds a code at or above
the calibrated one because a climb holds only a code that reads good, and the
shorter intervals serve test.

.. list-table::
   :header-rows: 1

   * - wait_select
     - Crystal cycles
     - Interval
   * - 0
     - 32
     - 0.98 ms
   * - 1
     - 512
     - 15.6 ms
   * - 2
     - 8192
     - 250 ms
   * - 3
     - 32768
     - 1 s

The calibration runs the model of the core and the detector with the search
from code 15 at the 1 s interval, once with the detector offset at +3 sigma of
its mismatch and once at −3 sigma.

.. include:: datasheet/calibration.rst

The amplitude at the end of each interval is shown below against the code
held in it. The held code is the lowest code whose amplitude stays above the
threshold.

.. image:: datasheet/calibration.png

.. include:: datasheet/calibration_figure.rst

The start-up from a small kick at the slow corner is also taken from the
model, with the whole search.

.. include:: datasheet/startup.rst

.. image:: datasheet/startup.png

.. include:: datasheet/startup_figure.rst

7 Layout
========

All six leaf cells are drawn in Magic, and they are shown below as make
layout draws them from their GDS, with the PDK's KLayout layer colours. M0's
four fingers sit in one row with the feedback pair beside them, under the two
alike coupling capacitors. The DAC's 15 units lie in one row, common-centroid
for the 8-, 4- and 2-unit weights with the single unit at the centre and a
dummy at each end, with the switches and gate drivers to the right. C1 sits
on the diagonal of a three-by-three array of equal MIM units and C2 on the
other six places, inside a ring of dummy units. XI and XO run in channels
between the units, so neither crosses a plate of the other, and each top
plate is contacted through a short via3 strap.

The reference's 16 M2 units are placed common-centroid about M1 with a dummy
at each end, above its resistor of 160 equal segments. The detector's mean
mirror lies in one interleaved common-centroid row with dummies, its
comparator pairs are common-centroid, and its capacitors form a row of their
own above the devices, so that no XI or TA track runs under a plate. The
squarer's input quad is cross-coupled, and its CLK leaves on the side away
from the detector.

.. image:: xo_pierce_layout.png

.. image:: xo_dac_layout.png

.. image:: xo_loadcap_layout.png

.. image:: xo_bias_layout.png

.. image:: xo_detector_layout.png

.. image:: xo_squarer_layout.png

.. include:: datasheet/layout.rst

8 What is not covered
=====================

Every leaf cell is drawn, but the extraction holds capacitance alone, so no
figure includes the wires' resistance. Magic's extraction counts no
capacitance to a MIM top plate, which the layouts keep clear of the pins and
of the detector's tail node.

No noise analysis was run, so the datasheet gives no phase noise or jitter.
The period deviation row covers supply ripple alone.

The amplitude that each code holds and the calibrated code come from the
model fitted to the transistor benches of each corner, not from a transistor
transient, because a transient cannot settle the crystal's 0.49 s amplitude
time constant. Every transistor transient starts the crystal at a stated
amplitude instead.

Mismatch is sampled at the typical corner, where the corners' own rows hold
the process spread, except for the detector's mismatch set, which the
calibration runs at every corner.

The crossings of the supply, temperature and passive ranges that the corners
do not pair were run once outside continuous integration, with the shortest
bench of each block and 5 mismatch samples, and are a separate record
(javel-quartz crossings of the ranges, sections 2 and 3). Every row is met
there. The clock, ripple and search runs were not run at the crossings.

The search is timed at the kit's slow and fast Liberty views, which stop at
1.95 V, short of the 1.98 V of the specification. Its wire parasitics come
from the platform's single RC corner for both views.

A row printed as not measured gave no value in the run. The sign-off's
pending list gives the reason for each such row.
