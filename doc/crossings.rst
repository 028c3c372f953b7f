Crossings
=========

The shortest bench of each block was run once, outside CI, at four
crossings of process, supply, temperature and passives that the sign-off's
three corners do not hold. ``make crossings`` makes the run; the corners are
in ``benches/crossings.toml``:

- ``ss_cold_typ_rc``: ss, 3.135 V, -20 C, typical resistors and capacitors;
- ``ff_hot_low_vdd``: ff, 3.135 V, 85 C, low resistors and capacitors;
- ``ss_low_rc``: ss, 3.135 V, -20 C, low resistors and capacitors;
- ``ff_high_rc``: ff, 3.465 V, 85 C, high resistors and capacitors.

The benches are function (string, trim, sense divider, switch drivers and
the whole loop), step (output array and its network), codestep (switch
drivers and amplifier), loop_outer (amplifier), loop_inner (output array),
iq and biasloss (bias mirrors and their detector). The level bench with its
trim search was not run at the crossings: its mismatch runs take most of the
sign-off's time, and the production trim replaces it.

Results
-------

From ``make crossings`` on 2026-12-24, run after the last change to the
circuit and the layout, with the output array simulated from its extracted
layout (capacitance only) and every other block from its schematic. Each
cell gives the range over the codes and loads that the row names.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_cold_typ_rc
     - ff_hot_low_vdd
     - ss_low_rc
     - ff_high_rc
   * - Codes held (at least 8)
     - 8
     - 8
     - 8
     - 8
   * - Start-up, us (at most 20)
     - 10.09
     - 10.10
     - 10.06
     - 10.16
   * - Undershoot, mV (at most 80)
     - 46.2 to 47.3
     - 68.5 to 69.3
     - 48.1 to 49.0
     - 64.4 to 65.2
   * - Recovery, ns (at most 500)
     - 64 to 81
     - 110 to 123
     - 69 to 83
     - 106 to 138
   * - Code change, ns (at most 1000)
     - 521 to 594
     - 454 to 745
     - 419 to 644
     - 378 to 760
   * - Outer-loop margin, deg (at least 45)
     - 88.4 to 113.4
     - 68.7 to 99.2
     - 80.1 to 105.6
     - 85.9 to 114.3
   * - Outer crossover, MHz (1 to 3)
     - 1.46 to 2.07
     - 1.15 to 1.43
     - 1.46 to 1.88
     - 1.13 to 1.60
   * - Shunt-loop margin, deg (at least 45)
     - 55.1 to 88.3
     - 53.8 to 87.6
     - 56.9 to 88.6
     - 50.0 to 90.1
   * - Supply current, uA (at most 1600)
     - 545 to 559
     - 552 to 567
     - 547 to 563
     - 553 to 566
   * - Bias-loss peak, V (at most 1.71, project row)
     - 1.207 to 1.703
     - 1.220 to 1.702
     - 1.218 to 1.702
     - 1.182 to 1.704
   * - Bias-loss settling, us (at most 20, project row)
     - 3.56 to 4.14
     - 3.10 to 3.71
     - 3.23 to 3.97
     - 3.75 to 3.84
   * - Release overshoot, mV (no row)
     - 36.1 to 36.2
     - 63.4 to 63.9
     - 39.7 to 39.8
     - 53.2 to 53.6
   * - Release settling, ns (no row)
     - 311 to 364
     - 672 to 681
     - 431 to 435
     - 692 to 722

Every block works at every crossing, and every row that these benches judge
is met there. Against the worst of the sign-off corners (the README's
results), the crossings give 0.2 mV more undershoot, 16 ns more recovery,
about 25 ns more code change (760 ns at ff_high_rc), 0.5 degrees less
outer-loop margin and 3.2 degrees less shunt-loop margin (50.0 degrees at ff_high_rc and 10 mA).
No crossing was added to the sign-off's corners.

The miss in the first run, and its mend
---------------------------------------

The first ``make crossings`` on 2026-12-24, before the soft start below,
missed the project's bias-loss row at ss_low_rc and the 1.7 V code: the
output rose to 1.718 V, 8 mV over the 1.71 V bound, and settled at 1.702 V.
Every other row was met at every crossing in that run. When the hold let
go, the amplifier slewed the follower gate at its Miller rate, about 2 V/us
with the low capacitors, and the input pair's tail followed the sense node
up by about 1.1 V. The tail coupled into the tap through the input devices'
gate capacitance, the tap sat 30 to 50 mV above its level (45 to 75 mV at
the output's scale) through the rise, and the loop followed it past the
level.

Three attempts are recorded in ``doc/attempts/bias_loss_crossing.rst``. The
third mended it: a 9 pF capacitor from the amplifier's pmos bias node to vdd
makes the amplifier's currents ramp up over about a microsecond when the
bias arrives, so the output rises while the amplifier's slew rate is still
low and meets its level without overshoot. The peak at the 1.7 V code is
now the settled level at every corner and crossing (1.7037 V at worst, at
ff_high_rc). At the 1.0 V code the output still rises to 1.18 to 1.22 V
before it settles, under the row's bound; the design notes record it.
