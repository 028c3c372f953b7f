TerraceRail datasheet
=====================

TerraceRail is a programmable pixel-reset rail driver for a CMOS image sensor,
a hard macro on SKY130 built from g5v0d10v5 devices and the native
nfet_05v0_nvt. A 3-bit code selects one of eight levels from 1.0 to 1.7 V in
100 mV steps, and a 4-bit gain trim takes out the spread of the reference and
the macro's own gain error. The output is a super source follower split into
eight slices, held by a two-stage error amplifier that senses at the output
pin. It recovers from 10 mA row-reset steps into 1 nF behind 2 ohms within a
few hundred nanoseconds. A second output, ``col``, holds a fixed 1.8 V rail for
the sensor's column amplifiers from the same reference, trim and bias. The macro
holds no logic, and every pin is static.

.. code-block:: text

                 +-----------------------------+
         vdd ----|                             |
         vss ----|                             |
        vref ----|                             |
       ibias ----|         terracerail         |---- out
                 |                             |---- col
  code0..2  -/3--|                             |
  trim0..3  -/4--|                             |
                 +-----------------------------+

The reference feeds a res_high_po string of 298 equal units, seventeen a code
step and nine above tap 17, through a trim section of fifteen more. A tree of transmission gates takes the tap of the selected code to the
amplifier, and a 2/3 divider at the output pin closes the loop, so the level is
1.5 times the tap. The follower's shunt loop through a PMOS pass device gives a
few ohms of output impedance up to tens of megahertz at 10 mA of load. With no
load the impedance is well above a few ohms from about 1 MHz up. Class-AB
sinks at the output bias it at 30 uA a slice. Their gates are coupled from the shunt node,
so when the load is released or the code falls they pull the output down with
milliamperes until the follower takes its current back.

The column rail takes the string's fixed tap 17, 289/298 of the string's top, through a 550 kohm, 40 pF low-pass filter whose capacitor is split
between the reference pin and vss, and holds 27/17 of it at its pin, 1.800 V,
with an amplifier of its own and a super source follower of twenty slices for
1 to 20 mA. The production trim of the pixel-reset rail therefore sets the
column rail too. Its class-AB sinks and a pull-up on its shunt node, coupled
from the output, keep a release of 20 mA under 1.95 V.

At power-up the driver is held, with the pass devices off and the follower
gates at vss, until the bias current is present and a replica of the
amplifier's input stage shows that the supply leaves headroom for the
level at tap 17, which is the top code's and the column rail's. A soft-start
ramp on a third input of both amplifiers then brings both rails up from below,
the pixel rail at about 0.37 V/us, so at any code and supply ramp, with no
load on out, the output passes its level by a few millivolts at most. With
10 mA drawn at the 1.7 V code, on supply ramps of about 100 us, the output
passes its level by more than the power-up row's 20 mV. The same hold acts on
both rails when the bias current is lost.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Description
   * - vdd
     - supply
     - 3.135 to 3.465 V
     - supply
   * - vss
     - supply
     - 0 V
     - ground
   * - vref
     - input
     - 1.182 to 1.218 V, source up to 1 kohm
     - reference, 1.2 V with up to 1.5% spread from part to part; the string draws
       about 2.8 uA
   * - ibias
     - input
     - 10 uA into the pin
     - bias current; the pin sits at one NMOS gate-source voltage above vss
   * - code0, code1, code2
     - input
     - vss or vdd
     - level select, code0 the least significant bit; code 0 gives 1.0 V and code 7
       gives 1.7 V
   * - trim0 .. trim3
     - input
     - vss or vdd
     - gain trim, trim0 the least significant bit; the level rises by about 0.323%
       a code, and the untrimmed level lies a quarter step below trim code 8
   * - out
     - output
     - 1.0 to 1.7 V
     - the rail, sensed at this pin; sources 0 to 10 mA, and sinks milliamperes
       for a few hundred nanoseconds while it stands above its level
   * - col
     - output
     - 1.800 V
     - the column amplifiers' rail, sensed at this pin; sources 1 to 20 mA, steps
       of 2 mA, into 2 nF behind 1 ohm of wiring

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 3.135 to 3.465 V
   * - Temperature
     - -20 to 85 C
   * - Reference
     - 1.2 V +-1.5%, from a source of up to 1 kohm
   * - Bias current
     - 10 uA into ibias, from a source of at least 10 Mohm
   * - Code and trim pins
     - at vss or vdd, driven through up to 1 kohm; the code may change by any
       amount at any time
   * - Supply order
     - any; the reference and the pins may be up before the supply, and the
       vref pin then draws only the string's current; the reference may also
       arrive after the supply, and the output then rests at about 0.45 to
       0.5 V until it does
   * - Load
     - 1 nF behind 2 ohm of wiring, 0 to 10 mA with edges of 20 ns or slower
   * - Column load
     - 2 nF behind 1 ohm of wiring, 1 to 20 mA steady with steps of 2 mA and
       edges of 20 ns or slower

The step figures below are taken at the load node, behind the 2 ohm wiring, and
against the level before the step. The level is taken at the pin.

Electrical characteristics
--------------------------

Every figure in this table comes from one run of the whole sign-off, made by
``.ci/run`` on a clean clone on 2026-12-25 at commit 90d5b69, which took 1577 s
on 8 cores. The output array, the string
and its gain trim, both dividers, the column filter, the bias mirrors and the
pin drivers are simulated from their layouts as extracted by Magic with wiring
capacitance (*extracted leaves*), every other block from its schematic, with
estimated wire loads on the routes between blocks. The rows marked *extracted*
are those that the specification asks on the extracted array. The typical
figure is the tt corner. The worst figure is the worst of tt, ss_cold (ss,
3.135 V, -20 C, high R and C) and ff_hot (ff, 3.465 V, 85 C, low R and C).
Mismatch rows use 40 fixed-seed samples at tt at each end of the reference
spread. Rows marked as project rows hold behaviour that the specification does not name, as a user drives the part.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Limit
     - Typical
     - Worst
     - View
   * - Level error after trim
     - every code, 0 and 10 mA, vref 1.182, 1.2 and 1.218 V
     - +-10 mV
     - 2.24 mV
     - 2.53 mV (ff_hot, vref 1.182 V)
     - extracted leaves
   * - Level error after trim, mismatch
     - as above, 40 samples at each end of the reference spread
     - +-10 mV
     - 4.18 mV
     - 4.18 mV (vref 1.182 V)
     - extracted leaves
   * - Level before trim at the 1.5 V code, mean and 3 sigma
     - 40 samples, trim code 8
     - none (stretch)
     - -21.35 +- 7.85 mV at vref 1.182 V, +23.67 +- 7.92 mV at vref 1.218 V
     -
     - extracted leaves
   * - Model against transistors on level
     - every code, trim codes 0, 8 and 15, and trim code 8 at 0 and 55 C and at vref 1.182 and 1.218 V
     - 3 mV
     - 5.5 uV
     - 6.5 uV (ff_hot)
     - model and extracted leaves
   * - Codes held through power-up, code walk and row-reset pulses
     - trim code 8, vref 1.2 V
     - 8 codes
     - 8
     - 8
     - extracted leaves
   * - Start-up from the supply ramp to within 5 mV
     - 10 us ramp
     - 20 us
     - 11.2 us
     - 12.3 us (ss_cold)
     - extracted leaves
   * - Undershoot on the 0 to 10 mA step
     - codes 0 and 7
     - 80 mV
     - 54.6 mV
     - 66.6 mV (ff_hot, code 0)
     - extracted
   * - Undershoot, stretch
     - codes 0 and 7
     - 40 mV (stretch)
     - 54.6 mV
     - 66.6 mV, missed by 26.6 mV
     - extracted
   * - Recovery to within 5 mV of final
     - codes 0 and 7
     - 500 ns
     - 93 ns
     - 127 ns (ff_hot, code 0)
     - extracted
   * - Adjacent-code change from settled to within 5 mV
     - no load, every change up and down
     - 1000 ns
     - 601 ns
     - 686 ns (ss_cold)
     - extracted leaves
   * - Phase margin, outer loop
     - every code, 0 and 10 mA
     - 45 deg min
     - 96.8 deg
     - 84.8 deg (ff_hot, no load)
     - extracted leaves
   * - Crossover, outer loop
     - every code, 0 and 10 mA
     - 1 to 3 MHz
     - 1.25 to 1.59 MHz
     - 1.14 to 2.56 MHz
     - extracted leaves
   * - Phase margin, shunt loop
     - every code, 0 and 10 mA
     - 45 deg min
     - 49.5 deg
     - 48.7 deg (ff_hot, 10 mA)
     - extracted leaves
   * - Supply rejection at 100 kHz
     - 10 mA, every code
     - 30 dB min
     - 36.5 dB
     - 35.7 dB (ss_cold)
     - extracted leaves
   * - Quiescent current
     - both rails, no load, worst code, tt only
     - 1.6 mA
     - 857 uA
     -
     - extracted leaves
   * - Output noise, 10 Hz to 1 MHz
     - from .noise, every code
     - 150 uV (stretch)
     - 77.9 uV
     - 87.4 uV (ff_hot)
     - extracted leaves
   * - Output noise, 10 Hz to 1 MHz, model
     - from .noise of the blocks, every code; the model holds its mid-band gain to
       1 MHz, where the loop already rolls the density off
     - none
     - 87.4 uV
     - 94.5 uV (ff_hot)
     - model
   * - Release overshoot, 10 mA to 0
     - codes 0 and 7
     - 40 mV (project row)
     - 27.1 mV
     - 37.5 mV (ff_hot, code 0)
     - extracted
   * - Settling after the release to within 5 mV
     - codes 0 and 7
     - 300 ns (project row)
     - 61 ns
     - 82 ns (ff_hot, code 0)
     - extracted
   * - Code change between 0 and 7 to within 5 mV
     - no load, both ways
     - 1500 ns (project row)
     - 1112 ns
     - 1285 ns (ss_cold)
     - extracted leaves
   * - Excursion past the new level on that change
     - no load, both ways
     - 20 mV (project row)
     - 0.01 mV
     - 0.06 mV (ff_hot)
     - extracted leaves
   * - Output above its level at power-up
     - no load on out, codes 0, 5 and 7, supply ramps of 1, 10 and 100 us, pins
       following the supply; with 10 mA drawn at code 7, on supply ramps of about
       100 us, the output passes its level by more than 20 mV, which fails this
       limit
     - 20 mV (project row)
     - 1.6 mV
     - 3.9 mV (ff_hot, code 0, 10 us)
     - extracted leaves
   * - Settling after the end of the supply ramp to within 5 mV
     - no load on out, codes 0, 5 and 7, supply ramps of 1, 10 and 100 us, pins
       following the supply
     - 20 us (project row)
     - 4.7 us
     - 5.0 us (ss_cold, code 7, 1 us)
     - extracted leaves
   * - Output above its level when the reference arrives after the supply
     - reference arriving 20 us after the supply is up, codes 0 and 7
     - 20 mV (project row)
     - 0.01 mV
     - 0.07 mV (ss_cold, code 7)
     - extracted leaves
   * - Settling after the reference arrives to within 5 mV
     - as above
     - 20 us (project row)
     - 2.0 us
     - 2.3 us (ss_cold, code 7)
     - extracted leaves
   * - Current into vref with the supply at 0 V
     - vref 1.2 V behind 1 kohm, codes 0 and 7, pins high
     - 5 uA (project row)
     - 2.51 uA
     - 2.83 uA (ff_hot)
     - extracted leaves
   * - Supply current of the output cells
     - no load, worst code
     - 400 uA (project row)
     - 363 uA
     - 371 uA (ff_hot)
     - extracted leaves
   * - Output while the bias is absent, arrives and after
     - codes 0 and 7
     - 1.71 V (project row)
     - 1.7039 V
     - 1.7043 V (ss_cold, code 7)
     - extracted leaves
   * - Settling after the bias arrives, to within 5 mV
     - codes 0 and 7
     - 20 us (project row)
     - 6.4 us
     - 6.6 us (ss_cold, code 7)
     - extracted leaves

Figures with no limit, from the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Release overshoot after each 1 us row-reset pulse, worst code (extracted)
     - 28.5 mV
     - 21.2 mV
     - 38.4 mV
   * - Follower drain-source voltage at 10 mA, 1.7 V code
     - 0.51 V
     - 0.21 V
     - 0.83 V
   * - Supply current of the amplifier, no load
     - 129 to 131 uA
     - 127 to 130 uA
     - 130 to 132 uA
   * - Supply current of the string, trim, drivers, bias mirrors and power-good detector
     - 66 uA
     - 64 uA
     - 67 uA

The class-AB sinks pull the output down with milliamperes once it stands above
its level, so a load release and a downward code change of any size settle
within the times above. The drawn array sources 18.9 mA at ss_cold with the
shunt node 0.15 V above the 1.7 V level, against the 10.4 mA that a 10 mA
load needs.

Column rail
~~~~~~~~~~~

Every row of the column rail is the project's own, held at the three corners
in the same sign-off run, with the column filter and divider extracted and the
other blocks of the column rail simulated from their schematics. Figures are at the load node behind the 1 ohm wiring unless
the pin is named. The margin is the worst figure's distance to the limit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Limit
     - Typical
     - Worst
     - Margin
   * - Level at the pin after the pixel rail's production trim
     - 1 and 20 mA, vref 1.182, 1.2 and 1.218 V
     - 1.800 V +-15 mV
     - 2.38 mV
     - 2.38 mV (tt, vref 1.182 V)
     - 12.6 mV
   * - Level at the pin after trim over mismatch
     - 1 and 20 mA, 40 samples at tt at vref 1.182 and 1.218 V
     - 1.800 V +-15 mV
     -
     - 8.26 mV (vref 1.182 V, sample 8)
     - 6.74 mV
   * - Level model against the transistors (*model* against the extracted leaves)
     - 1 and 20 mA, trim codes 0, 8 and 15, also at 0 and 55 C and at vref 1.182 and 1.218 V
     - 3 mV
     - 75 uV
     - 103 uV (ff_hot, 55 C)
     - 2.90 mV
   * - Departure on a 2 mA step
     - 18 to 20 mA and back, 20 ns edges; near the light end of the load range
       a 2 mA step departs by more than 10 mV, which fails this limit
     - 10 mV (stretch 5 mV)
     - 6.28 mV
     - 7.19 mV (ff_hot)
     - 2.81 mV (stretch missed by 2.19 mV)
   * - Settling to within 1 mV after that step
     - as above
     - 1000 ns
     - 49 ns
     - 56 ns (ff_hot)
     - 944 ns
   * - Phase margin, outer loop
     - 0 and 20 mA
     - 45 deg min
     - 90.1 deg
     - 85.3 deg (ff_hot, no load)
     - 40.3 deg
   * - Phase margin, shunt loop
     - column follower gates held at AC, 0 and 20 mA, at the first 0 dB
       crossing; at 1 mA of column load, and at no load with the column
       amplifier's loop closed, the shunt loop keeps less than 45 deg and fails
       this limit
     - 45 deg min
     - 70.1 deg
     - 64.2 deg (ss_cold, 20 mA)
     - 19.2 deg
   * - Supply rejection at 100 kHz
     - 20 mA
     - 40 dB min (stretch 50 dB)
     - 49.0 dB
     - 44.7 dB (ss_cold)
     - 4.7 dB (stretch missed by 5.3 dB)
   * - Noise, 10 Hz to 1 MHz
     - 20 mA, from .noise
     - 50 uV (stretch 30 uV)
     - 35.5 uV
     - 40.9 uV (ff_hot)
     - 9.1 uV (stretch missed by 10.9 uV)
   * - Disturbance from the pixel rail
     - 20 mA; the pixel rail's 10 mA step, its release, and a 0 to 7 code change and back
     - 2 mV (stretch 0.5 mV)
     - 0.26 mV
     - 0.29 mV (ff_hot)
     - 1.71 mV
   * - Pin at power-up
     - supply ramps of 1, 10 and 100 us, 1 and 20 mA at the level
     - 1.95 V
     - 1.895 V
     - 1.895 V (tt, 100 us, 20 mA)
     - 55 mV
   * - Settling after the end of the supply ramp to within 5 mV
     - as above
     - 100 us
     - 57.9 us
     - 67.7 us (ss_cold, 1 us, 1 mA)
     - 32.3 us
   * - Pin on a release
     - 20 mA to 0, 20 ns edge
     - 1.95 V
     - 1.890 V
     - 1.905 V (ff_hot)
     - 45 mV
   * - Pin through a supply step
     - 3.135 to 3.465 V in 1 us and back, 1 mA
     - 1.95 V
     - 1.806 V
     - 1.806 V (tt)
     - 144 mV
   * - Pin while the bias is absent, arrives and after
     - pixel codes 0 and 7
     - 1.95 V
     - 1.868 V
     - 1.868 V (ff_hot)
     - 82 mV
   * - Pin when the reference arrives after the supply
     - 20 us after the supply is up
     - 1.95 V
     - 1.801 V
     - 1.803 V (ss_cold)
     - 147 mV
   * - Settling after the reference arrives to within 5 mV
     - as above
     - 100 us
     - 6.2 us
     - 9.1 us (ff_hot)
     - 90.9 us
   * - Supply current of the column output cells
     - col_array and col_network, no load
     - 250 uA
     - 210 uA
     - 217 uA (ff_hot)
     - 33 uA

The column amplifier draws 88 to 90 uA with no load. The level model's
column noise, summed from the blocks' .noise through the loop's closed-loop
gain, is 38.0 uV at tt and 43.4 uV at ff_hot, 6 to 8% above the transistors'
figure (Level model, section Column rail).

Production trim
---------------

The trim is a gain trim. A set trim bit shorts its group of 1, 2, 4 or 8 unit
segments of a series section between vref and the string, so every level moves
by the same fraction, about 0.323% a trim code. One measurement at one code
therefore sets all eight levels. Each part is trimmed as follows.

1. Power the part at 3.3 V and 27 C with 10 uA into ibias, its reference at
   vref and no load on out.
2. Set code 5 (1.5 V) and trim code 8 (trim3 high, trim0 to trim2 low), and wait
   at least 20 us for the level to settle.
3. Measure the level at the out pin, V8, to within 0.2 mV.
4. Compute the trim code as 8 + floor(ln(1.5 V / V8) / ln(1.00323) + 0.5), and
   clamp it to 0 to 15.
5. Store the code and drive it on trim0 to trim3 in operation.

The trim leaves at most half a step, about 2.4 mV at the 1.5 V code and 2.7 mV
at 1.7 V, plus the mismatch between codes. The trim range is -2.45% to +2.57%
at the 1.5 V code (``make model-sweep``, model, tt, run before the string's
units were made equal and not run since), which covers the
reference's +-1.5% and more than 3 sigma of the macro's own spread. The step
grew from 0.328% at trim code 0 to 0.343% at code 15 in that run, which the formula's
constant step leaves inside the half-step bound. ``trim/trim.py`` holds the
computation, and the level bench of the sign-off runs this procedure on each
part before it judges every code at the corner.

Spread before and after trim, over 40 fixed-seed mismatch samples at tt at each
end of the reference spread (``make trim-report`` on the sign-off run named
above, extracted leaves):

.. list-table::
   :header-rows: 1

   * - vref
     - Before trim, 1.5 V code, mean +- 3 sigma
     - After trim, 1.5 V code, mean +- 3 sigma
     - After trim, worst over every code, 0 and 10 mA
     - Trim codes (code: parts)
   * - 1.182 V
     - -21.35 +- 7.85 mV
     - +0.30 +- 4.47 mV
     - +4.18 mV
     - 11: 2, 12: 18, 13: 19, 14: 1
   * - 1.218 V
     - +23.67 +- 7.92 mV
     - +0.08 +- 4.43 mV
     - -3.41 mV
     - 2: 4, 3: 27, 4: 9

After trim the spread at the 1.5 V code is mostly that of the half-step
quantisation, uniform over about +-2.4 mV, so its 3 sigma is close to 4.2 mV
while the parts lie between -2.31 and +2.75 mV there. The mismatch of the trim
segments moves each part's step a little, which takes the worst part past the
nominal half step.

The column rail is set by the same trim and has no trim pins of its own. It
takes the string's fixed tap 17, so the trim code that puts the 1.5 V code on
target also sets the column level, and the column pin is not measured on the
test floor. Its error after trim is what the trimmed string hands it, the
half step and the pixel rail's own offset that the trim cancels by moving the
string, and what its own amplifier and divider add. The trim bench prints
both parts for every part at 1 mA of column load:

.. list-table::
   :header-rows: 1

   * - vref
     - Before trim, mean +- 3 sigma
     - After trim, mean +- 3 sigma
     - From the trimmed string
     - Own amplifier and divider
   * - 1.182 V
     - -25.26 +- 3.94 mV
     - +0.73 +- 11.37 mV
     - +0.39 +- 11.25 mV
     - +0.34 +- 3.80 mV
   * - 1.218 V
     - +28.77 +- 3.96 mV
     - +0.46 +- 9.46 mV
     - +0.13 +- 9.74 mV
     - +0.34 +- 3.80 mV

The worst part over both ends of the spread and both loads lies 8.26 mV from
1.800 V, against the 15 mV of the column level row over mismatch.

A trim at 27 C leaves little drift. On the transistors at tt with the trim from
27 C, the worst level error over every code at 0 and 10 mA is 2.74 mV at -20 C
and 3.01 mV at 85 C at vref 1.2 V, against 2.83 mV at 27 C, and within 0.4 mV
at both ends of the reference spread (``make trim-drift`` of 2026-12-25 at
commit a53dbae, schematic with the extracted array, before the reference path
was drawn and its units made equal; not run since). The model gives a drift of
the 1.5 V level of 0.03 to 0.8 mV over -20 to 85 C across all trim codes
(Level model, section Sweeps).

Curves
------

Each curve is drawn by ``doc/curves.py`` (``make curves``) from the data of the
sign-off run named in its footer.

.. figure:: curves/level.png

   Level error against code at each corner, 0 and 10 mA, after trim.

.. figure:: curves/step.png

   Load node on the 0 to 10 mA step and its release, codes 0 and 7. The
   class-AB sinks pull the release back within about 100 ns.

.. figure:: curves/powerup.png

   Output at power-up at codes 0, 5 and 7, supply ramps of 1, 10 and 100 us,
   with the code and trim pins following the supply. The output rises from
   below once the supply leaves the amplifier headroom for the selected level.
   Before that, on slow ramps, it rests at up to about 0.3 V while the driver
   is held. When the hold lets go the output steps to about 0.55 V, below
   every level, within half a microsecond, and then follows the soft-start
   ramp to its level.

.. figure:: curves/loop_outer.png

   Loop gain and phase of the outer loop, 0 and 10 mA.

.. figure:: curves/loop_inner.png

   Loop gain and phase of the shunt loop, 0 and 10 mA.

.. figure:: curves/psrr.png

   Supply rejection against frequency at 10 mA.

.. figure:: curves/noise.png

   Output noise density.

.. figure:: curves/trim.png

   Level error at the 1.5 V code before and after trim, and the trim codes, over
   the mismatch samples.

.. figure:: curves/col_step.png

   Column load node on the 18 to 20 mA step and its release, measured from
   its level before the step. After the step the node settles 2 mV lower,
   the extra 2 mA across the 1 ohm of wiring. The departure that the row
   judges, 7.19 mV at ff_hot, is the release's peak above the level before
   the release, 2 mV higher than this figure shows it.

.. figure:: curves/col_powerup.png

   Column pin at power-up, supply ramps of 1, 10 and 100 us with the code
   and trim pins following the supply, and a column load of 1 or 20 mA at the
   level. The pin stays below about 0.25 V until the detector lets go. The
   highest peak, 1.897 V at tt, is on the 100 us ramp with 20 mA, where the
   rail leaves dropout just after the soft start has ended.

.. figure:: curves/col_noise.png

   Noise density of the column load node at 20 mA, from .noise. ff_hot is
   the highest corner over the whole band.

Layout
------

Eight leaf blocks are drawn in Magic by the scripts in ``layout/`` from the
kit's device generators, and the sign-off simulates their extracted netlists
with wiring capacitance. Each passes DRC in Magic and KLayout and LVS in its own
configuration, which also holds one row on that block alone. The amplifiers,
the shunt-node networks, the power-good detector and the column array are not
drawn yet, and the routes between blocks keep estimated wire loads, so the
macro as a whole has no area yet.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
     - Drawn as
   * - ssf_array
     - 367.7 x 65.6 um
     - 24105 um2
     - eight slices, each mirror reference split in halves between slices 2
       and 3 and between slices 6 and 7, the class-AB sinks' reference in a
       column at the centre, dummies at both ends of every row
   * - string_dac
     - 63.3 x 192.0 um
     - 12150 um2
     - 298 units of res_high_po W 1.41 L 5.4 in rows of one code step, with
       a dummy at both ends of every row and a dummy row below, the tree's
       switches beside taps 10 to 17, and tap 17 led out past a vss dummy
       column away from the tree
   * - gain_trim
     - 55.4 x 130.9 um
     - 7246 um2
     - its 15 units as the last row of the string's array, which it closes
       with a dummy row, and its four native switches in 24 um fingers
   * - sense_divider
     - 45.5 x 126.8 um
     - 5767 um2
     - three units of W 1.41 L 115, the lower arm either side of the upper
       one, dummies at both ends, and the feed-forward MIM
   * - col_divider
     - 243.2 x 78.4 um
     - 19071 um2
     - 27 units of W 5.73 L 64.7, the upper ten in mirror pairs through the
       row so both arms share one centroid, dummies, and the feed-forward MIM
   * - col_filter
     - 314.6 x 118.7 um
     - 37336 um2
     - 22 string-width units of L 107 in a row with dummies, the 38 pF and
       2.1 pF MIM arrays, and the filtered node run between vss metal lines
   * - bias_mirrors
     - 103.6 x 21.1 um
     - 2185 um2
     - each reference diode at the centre of its row with the two halves of
       every copy placed about it, dummies, a guard ring a row
   * - switch_driver
     - 5.1 x 9.1 um
     - 47 um2
     - two inverters

.. figure:: layout.png

   Every drawn block at one scale, the string and its gain trim abutted as
   drawn (``make picture``).
