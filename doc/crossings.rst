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

From ``make crossings`` on 2026-12-24, with the output array simulated from
its extracted layout (capacitance only) and every other block from its
schematic. Each cell gives the range over the codes and loads that the row
names.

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
     - 10.08
     - 10.10
     - 10.06
     - 10.15
   * - Undershoot, mV (at most 80)
     - 46.1 to 47.3
     - 68.4 to 69.2
     - 48.0 to 49.0
     - 64.3 to 65.1
   * - Recovery, ns (at most 500)
     - 65 to 82
     - 111 to 123
     - 70 to 83
     - 108 to 138
   * - Code change, ns (at most 1000)
     - 522 to 594
     - 455 to 745
     - 419 to 644
     - 500 to 760
   * - Outer-loop margin, deg (at least 45)
     - 88.0 to 113.2
     - 68.3 to 99.0
     - 79.7 to 105.4
     - 85.6 to 114.0
   * - Outer crossover, MHz (1 to 3)
     - 1.46 to 2.07
     - 1.15 to 1.43
     - 1.46 to 1.88
     - 1.14 to 1.60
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
     - 1.212 to 1.705
     - 1.201 to 1.705
     - **1.230 to 1.718, missed**
     - 1.172 to 1.704
   * - Bias-loss settling, us (at most 20, project row)
     - 2.03 to 2.93
     - 1.95 to 2.67
     - 1.86 to 2.96
     - 2.55 to 2.62
   * - Release overshoot, mV (no row)
     - 36.1 to 36.2
     - 63.4 to 63.9
     - 39.7 to 39.8
     - 53.1 to 53.6
   * - Release settling, ns (no row)
     - 311 to 364
     - 671 to 674
     - 414 to 434
     - 694 to 721

Every block works at every crossing, and every row of the specification that
these benches judge is met there. Against the worst of the sign-off corners,
the crossings give 0.2 mV more undershoot, 16 ns more recovery, 25 ns more
code change (760 ns at ff_high_rc), 0.6 degrees less outer-loop margin and
3.2 degrees less shunt-loop margin (50.0 degrees at ff_high_rc and 10 mA).

The miss: bias arriving late at ss_low_rc
-----------------------------------------

The project's bias-loss row is missed at ss_low_rc and the 1.7 V code: the
output rises to 1.718 V, 8 mV over the 1.71 V bound, while it settles at
1.702 V. When the hold lets go, the amplifier slews the follower gate at its
Miller rate, about 2 V/us with the low capacitors, and the input pair's tail
follows the sense node up by about 1.1 V. The tail couples into the tap
through the input devices' gate capacitance, and the tap, with the string's
tens of kilohms behind it, sits 30 to 50 mV above its level (45 to 75 mV at
the output's scale) through the rise and recovers only after the output has
passed its level. Two
attempts, recorded in ``doc/attempts/bias_loss_crossing.rst``, did not mend
it. The case is not a corner of the sign-off configuration, and the miss is
listed in ``signoff/pending`` under ``bias_loss_crossing``.
