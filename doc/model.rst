Level model
===========

The level model in ``model/level.py`` gives TerraceRail's output level against the
level code, the trim code, the reference and the temperature, and the output noise
from 10 Hz to 1 MHz. It gives the column rail's level (pin ``col``) and noise in the
same way. It is built from simulations of the blocks alone at the corner's process
and supply, never from a run of the whole driver.

Equations
---------

At level code *c*, trim code *t*, reference *vref* and load current *i* the level
*out* solves

.. code-block:: text

   tap   = vref * gain[t] * ratio[c]
   vg    = out + vgs(out, i)
   beta(out) * out = tap + offset[c] - (vg - vg0[c]) / a[c]

.. list-table::
   :header-rows: 1

   * - Term
     - Meaning
     - Block simulation
   * - gain[t]
     - top of the string over vref, with the trim section and the drop across the
       reference's 1 kohm source
     - gain_trim, string_dac and the seven switch drivers (all extracted), an
       operating point at each trim code
   * - ratio[c]
     - tap over the top of the string
     - the same deck, an operating point at each level code
   * - beta(out)
     - sense divider ratio, a line through its ratio at the eight nominal levels
     - sense_divider (extracted) with its input held at each level
   * - vgs(out, i)
     - follower gate less output with the shunt loop closed, at 0 and 10 mA
     - ssf_array (extracted), ssf_network, bias_mirrors and the sense divider as the
       output's load, the follower gate swept
   * - offset[c], a[c]
     - the amplifier's input offset with its output at vg0[c], and its gain there
     - error_amp and bias_mirrors, the inverting input swept 40 mV either side of
       each tap in 1 mV steps to bracket the balance, then 1 mV either side of
       it in 8 uV steps and 6 uV either side in 0.05 uV steps
   * - vg0[c]
     - the follower gate at the nominal level of code *c* and no load
     - from vgs

The amplifier's gain is above 98 dB at every corner, so the load term moves the
level by microvolts. The wide first sweep finds a balance that an offset of tens of millivolts
puts outside 1 mV of the tap. With the error amplifier's mirror device planted
at W 10 in place of 12 (``tests/faults/mirror_width.patch``) the model bench at
tt gave offsets of -16.20 to -16.08 mV over the codes, against 8.2 to 2.7 uV
without it, and agreed with the transistors within 75 uV (scratch run on the
drawn leaves).

The blocks are simulated at -20, 27 and 85 C. Between those
points every term is a quadratic in temperature through them. The model has no
supply term, and its blocks are simulated at the corner's own supply.

The output noise density is the root sum of squares of the tap's noise, the
amplifier's input-referred noise and the divider's noise at its tap, divided by
beta. Each comes from ``.noise`` of its block at the corner. The follower's noise
is left out, since the outer loop divides it by its gain below the crossover.
The closed loop's shape near its 1 to 3 MHz crossover is left out as well, so the
model reads the band up to 1 MHz at the mid-band noise gain of 1.5.

Agreement with the transistors
------------------------------

The model bench (``model/bench.py``, the bench ``model`` of the driver's
configuration) builds the model at the corner, runs the whole driver at the
corner's temperature, and prints ``model.error_mv`` for every code at 0 and
10 mA with trim code 8, and at no load with trim codes 0 and 15. Under the same
figure it also compares every code at trim code 8 at 55 C (0 and 10 mA) and
0 C (no load), between the temperatures the model is fitted at, and at both
ends of the reference spread (1.182 and 1.218 V) at the corner's
temperature, where the model is not exact by construction. The
specification asks for agreement within 3 mV at every code.

The blocks and the whole driver share their netlists, so the model follows the
transistors to a few microvolts where both are simulated. The agreement
shows that nothing the equations leave out, such as loading between blocks,
leakage at the tap or interaction through the bias, moves the level. The temperature
terms are checked against the whole driver at 0 and 55 C in the sweep below.

In the sign-off run made by ``.ci/run`` on 2026-12-25 at commit a89212b the
worst ``model.error_mv`` is 5.7 uV at tt, 5.1 uV at ss_cold and 6.8 uV at
ff_hot (model against the schematic with the extracted output array). The
worst points are at the ends of the reference spread; at the fit
temperatures and at 0 and 55 C the model agrees to under a microvolt. In the
run at commit 90d5b69, with the string, trim, dividers, filter, bias mirrors
and pin drivers extracted in the blocks and in the whole driver alike, it is
5.5, 4.9 and 6.5 uV, and the column model's 75, 55 and 103 uV.

.. list-table:: Output noise from 10 Hz to 1 MHz, worst code, same run
   :header-rows: 1

   * - Corner
     - Model, from the blocks' .noise
     - Whole driver, noise bench
   * - tt
     - 86.8 uV
     - 77.4 uV
   * - ss_cold
     - 80.6 uV
     - 70.0 uV
   * - ff_hot
     - 93.9 uV
     - 86.9 uV

The model reads 8 to 15% high, because it holds the mid-band noise gain up to
1 MHz, where the whole driver's density already falls with the loop gain.

Sweeps
------

``make model-sweep`` runs ``model/sweep.py`` at tt, ss_cold and ff_hot through
``benches/sweep.toml``, outside CI. It builds the model as the bench does,
checks it against the whole driver at 0 and 55 C (trim code 8, every code, no
load), writes the level at every trim code, every code, the three references and
every 5 C from -20 to 85 C to ``sweep.csv`` in each run's folder, and prints the
production trim of each reference at 27 C with the error that it leaves over the
temperature range.

The figures below come from ``make model-sweep`` of 2026-12-25 at commit
10b0890, from the model built on the schematic netlists with the extracted output
array.

.. list-table:: Model against the whole driver between the simulated temperatures
   :header-rows: 1

   * - Corner
     - 0 C, worst code
     - 55 C, worst code
   * - tt
     - 0.24 uV
     - 0.27 uV
   * - ss_cold
     - 0.21 uV
     - 0.23 uV
   * - ff_hot
     - 0.27 uV
     - 0.32 uV

.. list-table:: Trim codes from one measurement at 27 C and the worst level error they leave from -20 to 85 C, every code, no load (model)
   :header-rows: 1

   * - Corner
     - vref 1.182 V
     - vref 1.200 V
     - vref 1.218 V
   * - tt
     - 12, +0.13 mV
     - 8, +3.01 mV
     - 3, -0.39 mV
   * - ss_cold
     - 12, +0.64 mV
     - 7, -2.45 mV
     - 3, +0.80 mV
   * - ff_hot
     - 12, -0.69 mV
     - 8, +2.19 mV
     - 3, -1.30 mV

At the 1.5 V code the trim runs from 1.4632 V (code 0) to 1.5386 V (code 15) at
tt and 25 C, -2.45% to +2.57%, in steps of 0.328 to 0.343%. The level at the
1.5 V code drifts by 0.76 mV from -20 to 85 C at trim code 0, falling to 0.03 mV
at trim code 12 and rising again to 0.25 mV at code 15 (tt; ss_cold and ff_hot
are within 0.06 mV of these). The drift that a trim at 27 C leaves is thus well
below the half step of about 2.5 mV that the trim itself leaves, so one
measurement at 27 C serves the whole temperature range. At ss_cold and ff_hot
the model's trim measurement is taken at the corner's supply, since the model
has no supply term; on the test floor it is taken at 3.3 V.

Column rail
-----------

The column level is set by the string's fixed tap 17, so it follows the trim code
and the reference but no level code. At trim code *t*, reference *vref* and column
load current *i* the level *col* solves

.. code-block:: text

   tap17 = vref * gain[t] * ratio17
   refc  = tap17 * filter
   vgc   = col + vgs_col(col, i)
   beta_c(col) * col = refc + offset_c - (vgc - vgc0) / a_c

.. list-table::
   :header-rows: 1

   * - Term
     - Meaning
     - Block simulation
   * - gain[t]
     - top of the string over vref, the pixel rail's own term
     - the reference deck of the pixel rail
   * - ratio17
     - tap 17 over the top of the string
     - the same deck, which also reads tap 17, at trim code 8 and level code 5
   * - filter
     - refc over tap 17 at DC, one but for leakage
     - col_filter (extracted) with tap 17 held at its level and the reference
       pin at vref
   * - beta_c(col)
     - column divider ratio, a line through its ratio at 1.7, 1.8 and 1.9 V
     - col_divider (extracted) with its input held at each level
   * - vgs_col(col, i)
     - column follower gate less col with the shunt loop closed, at 1 and 20 mA,
       tabulated from 1.65 to 1.90 V
     - col_array, col_network, bias_mirrors and col_divider as the load, the
       follower gate swept from 1.8 to 2.9 V in 20 mV steps
   * - offset_c, a_c
     - the column amplifier's input offset with its output at vgc0, and its gain
       there
     - col_amp and bias_mirrors, the inverting input swept 40 mV either side of
       refc in 1 mV steps to bracket the balance, then 1 mV either side of it
       in 8 uV steps and 6 uV either side in 0.05 uV steps
   * - vgc0
     - the column follower gate at 1.800 V and the idle 1 mA
     - from vgs_col

The blocks are simulated at -20, 27 and 85 C and taken between them as
quadratics in temperature, as on the pixel rail. The bias branches that a
column deck does not use end on their rails. The pixel rail sits at level code 5
while the column level is read, in the reference deck and in the whole driver.
A filter ratio more than 0.1% from one is refused as a broken deck.

The column amplifier's gain is 98.6 to 101.6 dB from -20 to 27 C at every corner, so
the gate's 0.6 to 1.1 mV step from 1 to 20 mA moves the level by nanovolts.
At 85 C its offset moves to -192 uV (tt), -118 uV (ss_cold) and -294 uV (ff_hot)
and its gain falls to 88 to 89 dB, because the first stage's clamp (Mq in
col_amp) then conducts. These figures come from the block sweeps of the runs
below. A scratch copy of the tt run's coarse amplifier deck with Mq's drain tied
to its source gave +6 uV at 85 C.

The column noise density is the root sum of squares of tap 17's noise at refc
(the string, the trim section, the reference's 1 kohm and col_filter), col_amp's
input-referred noise with its output at the gate for 20 mA, and col_divider's
noise at fbc, divided by beta_c and shaped by the closed column loop at 20 mA:

.. code-block:: text

   density(f) = sqrt(tap^2 + amp^2 + divider^2) / beta_c * |T / (1 + T)|

The loop gain T comes from a block deck of col_amp, col_array, col_network,
col_divider and bias_mirrors, with the routes' wire loads of the driver's
netlist and 2 nF behind 1 ohm carrying 20 mA. Its non-inverting input is held at
refc and the loop sets its own operating point. The loop is broken between
col_amp's output and the follower gates by double injection (Middlebrook), a
voltage and then a current injection, each an AC sweep at the noise
frequencies. The bench fails if the loop's operating point lies more than
2 mV from the model's level or 50 mV from its gate, if T at 10 Hz is not above
one with the sign of negative feedback, or if either injection's file does not
show its own injection across the probe. A second sweep that failed would leave
the first one's vectors behind. The string and trim switches are driven from
ideal sources in this deck, because the switch drivers' fully-on
nfet_g5v0d10v5 devices get negative thermal noise from the PDK, and bias_low is
held for the same reason in bias_mirrors. Every noise source's integral is printed,
and the bench fails if negative noise takes more than 0.1% off a block's noise
power. The divider's density at 10 Hz must lie within 2% of the thermal noise of
its resistance, which shows that the poly resistors make noise.

Agreement and noise
~~~~~~~~~~~~~~~~~~~

The model bench prints ``model.col_error_mv`` for every point below, at 1 and
20 mA of column load each, and writes the levels of both to ``column.csv`` in
the run's folder. The points are trim codes 0, 8 and 15 at the corner's
temperature, trim code 8 at 55 and 0 C, and trim code 8 at both ends of the
reference spread (1.182 and 1.218 V) at the corner's temperature. The
project row ``col_model_agreement`` holds it within 3 mV, the figure that the
specification sets for the pixel rail's model.

The figures below come from ``signoff sim signoff/terracerail.toml model
--corner tt,ss_cold,ff_hot --out build/model-col -j 2`` of 2026-12-25 at commit
82c611c, with the column model in the working tree, on the schematic with the
extracted pixel array. The sign-off run made by ``.ci/run`` on 2026-12-25 at
commit a89212b printed the same worst figure at each corner.

.. list-table:: Column level, model against the whole driver, worst of 1 and 20 mA
   :header-rows: 1

   * - Corner
     - Trim 0, 8, 15
     - 55 C
     - 0 C
     - vref 1.182 and 1.218 V
   * - tt
     - 0.54 uV
     - 75.0 uV
     - 26.3 uV
     - 6.0 uV
   * - ss_cold
     - 0.46 uV
     - 55.4 uV
     - 19.1 uV
     - 5.4 uV
   * - ff_hot
     - 0.52 uV
     - 104.0 uV
     - 36.9 uV
     - 7.1 uV

At the fit temperatures the model follows the transistors to under a microvolt.
Between them it reads low at 55 C and high at 0 C, because the quadratic through
-20, 27 and 85 C does not follow the amplifier's offset as it bends near 85 C.
At the ends of the reference spread the amplifier's offset, taken at the
nominal reference, differs by a few microvolts.

.. list-table:: Column noise from 10 Hz to 1 MHz at 20 mA
   :header-rows: 1

   * - Corner
     - Model, ``model.col_vn_uvrms``
     - Whole driver, ``col_noise.vn_uvrms``
     - Loop crossover and phase margin, loop deck
   * - tt
     - 38.0 uV
     - 35.6 uV
     - 0.32 MHz, 91 degrees
   * - ss_cold
     - 33.6 uV
     - 31.0 uV
     - 0.31 MHz, 96 degrees
   * - ff_hot
     - 43.4 uV
     - 41.0 uV
     - 0.32 MHz, 87 degrees

The model's figures come from ``signoff sim signoff/terracerail.toml model
--corner tt --out build/model-noise-tt -j 1`` and the same command for ss_cold
and ff_hot, run on 2026-12-25 at commit cd509f6 with the closed-loop shape in
the working tree, on the schematic with the extracted pixel array. The loop's
crossover and phase margin were taken from the same runs' loop deck files and
are not printed by the bench. The whole driver's figures come from the sign-off
run made by ``.ci/run`` on 2026-12-25 at commit a89212b (schematic with the
extracted pixel array), which printed the same model figures.

The model reads 6 to 8% high, close to the pixel rail's model at 8 to 15%.
With the noise gain of 1/beta_c (1.59) held flat to 1 MHz, the same bench at
cd509f6 as committed read 62.7, 56.0 and 70.5 uV, run on the same date with
the same command at each corner. Its pixel and level figures were those of the
runs above. Of the model's noise at tt, referred to the amplifier's input,
col_amp gives 18.0 uV, the divider 12.0 uV and tap 17 through the filter
10.3 uV. Part of the difference to the whole driver is that beta_c is held at
its DC value, while col_divider's 5.8 pF feed-forward capacitor raises the
divider's ratio toward 1 MHz. An estimate from the cell's nominal resistors and
capacitors, about 2% at 300 kHz and 10% at 1 MHz, would take some 1 uV off the
model's figure at tt. It is an estimate and was not simulated.

The column part adds about 25 s of block decks and 14 operating points of the
whole driver to each corner. Run alone at tt (``--corner tt --out
build/model-col-check -j 1``, 2026-12-25 at commit 82c611c), the bench took
333 s against 276 s before the column part was added. The loop deck takes
under 2 s. The tt run above took 358 s and the bench at cd509f6 as committed
320 s, both beside other simulations on the same machine.
