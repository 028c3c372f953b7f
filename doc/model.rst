Level model
===========

The level model in ``model/level.py`` gives TerraceRail's output level against the
level code, the trim code, the reference and the temperature, and the output noise
from 10 Hz to 1 MHz. It is built from simulations of the blocks alone at the
corner's process and supply, never from a run of the whole driver.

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
     - gain_trim, string_dac and the seven switch drivers, an operating point at
       each trim code
   * - ratio[c]
     - tap over the top of the string
     - the same deck, an operating point at each level code
   * - beta(out)
     - sense divider ratio, a line through its ratio at the eight nominal levels
     - sense_divider with its input held at each level
   * - vgs(out, i)
     - follower gate less output with the shunt loop closed, at 0 and 10 mA
     - ssf_array (extracted), ssf_network, bias_mirrors and the sense divider as the
       output's load, the follower gate swept
   * - offset[c], a[c]
     - the amplifier's input offset with its output at vg0[c], and its gain there
     - error_amp and bias_mirrors, the inverting input swept around each tap in
       8 uV steps and then in 0.05 uV steps about the balance
   * - vg0[c]
     - the follower gate at the nominal level of code *c* and no load
     - from vgs

The amplifier's gain is above 98 dB at every corner, so the load term moves the
level by microvolts. The blocks are simulated at -20, 27 and 85 C. Between those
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

In the sign-off run made by ``.ci/run`` on 2026-12-25 at commit 1c233a5 the
worst ``model.error_mv`` is 5.7 uV at tt, 5.1 uV at ss_cold and 6.8 uV at
ff_hot (model against the schematic with the extracted output array). The
worst points are at the ends of the reference spread; at the fit
temperatures and at 0 and 55 C the model agrees to under a microvolt.

.. list-table:: Output noise from 10 Hz to 1 MHz, worst code, same run
   :header-rows: 1

   * - Corner
     - Model, from the blocks' .noise
     - Whole driver, noise bench
   * - tt
     - 86.8 uV
     - 77.7 uV
   * - ss_cold
     - 80.6 uV
     - 70.2 uV
   * - ff_hot
     - 93.9 uV
     - 87.4 uV

The model reads 7 to 15% high, because it holds the mid-band noise gain up to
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
