Crossings
=========

The shortest bench of each block of both rails, and the level bench with
its trim search, were run once, outside CI, at crossings of process,
supply, temperature and passives that the sign-off's three corners do not
hold. ``make crossings`` makes the run; the corners are in
``benches/crossings.toml``:

- ``ss_cold_typ_rc``: ss, 3.135 V, -20 C, typical resistors and capacitors;
- ``ff_hot_low_vdd``: ff, 3.135 V, 85 C, low resistors and capacitors;
- ``ss_low_rc``: ss, 3.135 V, -20 C, low resistors and capacitors;
- ``ff_high_rc``: ff, 3.465 V, 85 C, high resistors and capacitors;
- ``ss_low_rc_high_vdd``: ss, 3.465 V, -20 C, low resistors and capacitors.

The pixel rail's benches are function (string, trim, sense divider, switch
drivers and the whole loop), step (output array, its class-AB sinks and its
network), codestep and fullscale (switch drivers, amplifier and sinks),
powerup and unpowered (power-good detector, soft start and reference
switches), loop_outer (amplifier), loop_inner (output array), iq and
biasloss (bias mirrors and their detector). The column rail's are col_step
and col_release (column array and its network), col_loop_outer (column
amplifier), col_loop_inner (column array), col_powerup (column amplifier and
its clamp behind the power-good detector and soft start), col_disturb (the
column rail beside the pixel rail) and col_supply (column array and
amplifier on a supply step). The level bench runs the production trim search
at vref 1.182, 1.2 and 1.218 V and prints the level of both rails after
trim. Its mismatch samples are left out (``--samples 0``), because they take
most of the sign-off's time and the production trim replaces them. Neither
rail's supply rejection or noise bench is in the run. The pixel rail's
results below are from the first four crossings before the column rail was
added, and were not run again, so its level after trim, from the column
rail's run, is its only figure at the crossings from the present circuit.

Pixel rail
----------

From ``make crossings`` on 2026-12-25 at commit a53dbae, with the output
array simulated from its extracted layout (capacitance only) and every other
block from its schematic. The only later circuit change, the estimated wire
loads on the power-good detector's ramp and holds, moved only the sign-off's
bias-loss and power-up figures, by at most 0.02 us and 0.01 mV, and was not
run at the crossings. The late-reference bench, added after that run, was run
once at the four crossings at commit 1c233a5: the output passes its level by
at most 0.0003 mV and settles 1.55 to 2.38 us after the reference arrives
(the longest at ff_high_rc), against 20 mV and 20 us. Each cell gives the
range over the codes, loads and ramps that the row names.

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
     - 10.05
     - 10.09
     - 10.05
     - 10.16
   * - Undershoot, mV (at most 80)
     - 43.7 to 44.9
     - 65.3 to 66.8
     - 44.8 to 46.2
     - 62.4 to 63.7
   * - Recovery, ns (at most 500)
     - 51 to 52
     - 88 to 118
     - 55 to 56
     - 152 to 200
   * - Code change, ns (at most 1000)
     - 528 to 576
     - 459 to 512
     - 424 to 469
     - 707 to 766
   * - Outer-loop margin, deg (at least 45)
     - 100.2 to 113.7
     - 84.8 to 98.8
     - 92.3 to 105.8
     - 100.5 to 114.2
   * - Outer crossover, MHz (1 to 3)
     - 1.45 to 1.90
     - 1.12 to 1.29
     - 1.45 to 1.70
     - 1.09 to 1.54
   * - Shunt-loop margin, deg (at least 45)
     - 52.1 to 114.3
     - 48.7 to 112.0
     - 53.3 to 114.9
     - 46.3 to 112.3
   * - Supply current, uA (at most 1600)
     - 526 to 541
     - 526 to 542
     - 529 to 545
     - 529 to 543
   * - Output cells' supply current, uA (at most 400, project row)
     - 351 to 369
     - 350 to 368
     - 354 to 373
     - 350 to 366
   * - Release overshoot, mV (at most 40, project row)
     - 21.2 to 21.5
     - 37.5 to 37.7
     - 22.7 to 22.9
     - 32.6 to 32.6
   * - Release settling, ns (at most 300, project row)
     - 50 to 51
     - 76 to 76
     - 54 to 54
     - 94 to 98
   * - Code change 0 to 7 and back, ns (at most 1500, project row)
     - 1020 to 1074
     - 847 to 935
     - 824 to 877
     - 1342 to 1405
   * - Power-up, mV over the level (at most 20, project row)
     - 5.6
     - 6.5
     - 5.6
     - 8.8
   * - Power-up settling after the ramp, us (at most 20, project row)
     - 4.55
     - 4.33
     - 4.00
     - 5.45
   * - vref pin current, supply at 0 V, uA (at most 5, project row)
     - 2.69
     - 2.94
     - 3.15
     - 2.20
   * - Bias-loss peak, V (at most 1.71, project row)
     - 1.002 to 1.703
     - 1.001 to 1.702
     - 1.001 to 1.702
     - 1.002 to 1.704
   * - Bias-loss settling, us (at most 20, project row)
     - 4.28 to 6.14
     - 4.22 to 5.90
     - 3.93 to 5.57
     - 5.19 to 7.29

Every block works at every crossing, and every row that these benches judge
is met there. The thinnest margins are at ff_high_rc: the shunt loop keeps
46.3 degrees at 10 mA, where Rz's high corner and the fast devices meet, and
the code change from 7 to 0 takes 1405 ns against 1500 ns. No crossing was
added to the sign-off's corners. The runs of the previous release are in the
project's history.

Column rail and level
---------------------

From one run of ``signoff sim`` on 2026-12-25 on a copy of commit 82c611c
with the follower gate clamp added to ``col_network``, the circuit of this
release:

.. code-block:: text

   signoff sim benches/crossings.toml col_step col_loop_outer col_loop_inner col_release col_powerup col_disturb col_supply level --corner ss_cold_typ_rc,ff_hot_low_vdd,ss_low_rc,ff_high_rc,ss_low_rc_high_vdd --samples 0 -j 3

The figures come from the schematics, with the pixel rail's output array
simulated from its extracted layout (capacitance only). Every column row is
a project row, and figures are at the column load node behind its 1 ohm of
wiring unless the pin is named. Each cell gives the range over the loads,
ramps and reference values that the row names. The fifth crossing,
``ss_low_rc_high_vdd`` (ss, 3.465 V, -20 C, low resistors and capacitors), is
where the column rail's power-up peaked highest before the clamp (below).

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_cold_typ_rc
     - ff_hot_low_vdd
     - ss_low_rc
     - ff_high_rc
     - ss_low_rc_high_vdd
   * - Departure on the 18 to 20 mA step and back, mV (at most 10, stretch 5)
     - 5.60
     - 7.27
     - 5.65
     - 7.10
     - 5.57
   * - Settling to within 1 mV after that step, ns (at most 1000)
     - 44
     - 57
     - 45
     - 56
     - 44
   * - Column amplifier's loop margin, deg (at least 45)
     - 92.6 to 93.1
     - 85.6 to 87.1
     - 89.4 to 90.2
     - 91.4 to 92.1
     - 89.5 to 90.3
   * - Column shunt-loop margin, deg (at least 45)
     - 68.0 to 109.7
     - 74.6 to 109.9
     - 71.5 to 111.5
     - 68.8 to 107.4
     - 71.1 to 113.3
   * - Disturbance from the pixel rail, mV (at most 2, stretch 0.5)
     - 0.34
     - 0.34
     - 0.39
     - 0.24
     - 0.40
   * - Pin at power-up, V (at most 1.95)
     - 1.827 to 1.909
     - 1.834 to 1.868
     - 1.845 to 1.904
     - 1.821 to 1.842
     - 1.838 to 1.909
   * - Power-up settling after the ramp, us (at most 100)
     - 29.9 to 57.8
     - 12.0 to 46.0
     - 20.3 to 47.4
     - 20.3 to 61.1
     - 12.6 to 47.4
   * - Pin when the 20 mA load steps back to 0, V (at most 1.95)
     - 1.878
     - 1.907
     - 1.878
     - 1.905
     - 1.877
   * - Pin through the supply step, V (at most 1.95)
     - 1.807
     - 1.808
     - 1.806
     - 1.810
     - 1.806
   * - Column level after trim at the pin, mV from 1.800 V (at most 15)
     - 0.04 to 2.82
     - 1.16 to 1.73
     - 0.91 to 1.84
     - 0.40 to 2.57
     - 0.77 to 1.93
   * - Pixel level error after trim, mV (at most 10)
     - 0.03 to 2.66
     - 0.38 to 2.07
     - 0.49 to 1.74
     - 0.49 to 1.99
     - 0.42 to 1.83

Every block of the column rail works at every crossing, and every column row
that these benches judge is met there, as is the pixel rail's level row. Of
the stretch rows, the 5 mV step is missed at every crossing, as it is at the
sign-off's corners, and the 0.5 mV disturbance is met. The highest power-up
peaks, 1.909 V, are on the 100 us ramp with 20 mA of column load.

The column rows on the pin while the bias is absent (biasloss), on the late
reference (latevref) and on the column output cells' supply current (iq),
and the supply rejection and noise of both rails, have no figures at the
crossings. The first three benches are in ``make crossings``, but were last
run there before the column rail existed.

The column rail's power-up before the clamp
-------------------------------------------

The first run of the column rail at the four crossings, on commit 82c611c
itself, met every row. Its thinnest margin was the pin at power-up at
ss_low_rc on the 100 us ramp with 20 mA, 1.9399 V. Reruns of that deck with
the column amplifier's nodes saved showed why. With low resistors the
power-good detector lets go at 2.69 V of supply, against 2.74 V at
ss_cold_typ_rc and 2.80 V at ss_cold, so the rail comes up about 4 us earlier
and sits in dropout, 1.19 V under the supply, from 90 us. In dropout the
column amplifier drives the follower gates to the supply, and its
first-stage clamp holds n1 at 0.58 V, 0.5 V under its working level, which
leaves the second stage off. Once the rail passes its level the amplifier
needs about 4 us to recover, and the rail follows the supply until the ramp
ends. The same deck at 3.465 V, where the ramp climbs faster, gave 1.9572 V,
over the 1.95 V bound.

A nfet_05v0_nvt diode from the follower gates to the shunt node now holds
the gates near the rail in dropout, and the peak at that point is 1.909 V in
the run above. The design notes (Column rail, Power-up and holds) and the
record of attempts on the column rail at power-up under 20 mA give the runs.
The point is kept in ``benches/crossings.toml`` as the fifth crossing.

The miss in the first run, and its mend
---------------------------------------

The first ``make crossings`` of the previous release on 2026-12-24, before
the soft start below,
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
ff_high_rc). At the 1.0 V code the output rose to 1.18 to 1.22 V before it
settled until the power-good soft start of this release; it now peaks at
1.002 V.

Drawn leaves
------------

The rows of the drawn string, trim, dividers, column filter, bias mirrors and
pin drivers were run at the five crossings on their extracted layouts, from
scratch copies of ``signoff/string.toml``, ``signoff/dividers.toml`` and
``signoff/bias.toml`` with the five corners of ``benches/crossings.toml``
added (``signoff sim`` of each copy, 2026-12-25, on the working tree of the
commit that drew them). The crossings of the whole driver above were not
rerun with these leaves extracted.

=====================  ================  ===========  ===================  ====================
row                    limit             worst        at                   least
=====================  ================  ===========  ===================  ====================
tap_ratio_error        at most 100 ppm   3.50 ppm     ff_high_rc           2.13 ppm
trim_dnl               at most 0.1 step  0.0026 step  ff_hot_low_vdd       0.0012 step
sense_divider_ratio    at most 100 ppm   0.29 ppm     every crossing       0.29 ppm
col_divider_ratio      at most 100 ppm   0.39 ppm     ff_hot_low_vdd       0.10 ppm
col_filter_corner      4.5 to 10 kHz     4.98 kHz     ff_high_rc           highest 8.94 kHz
                                                                           (ss_low_rc)
mirror_error           at most 5%        2.55%        ff_high_rc           1.25%
driver_edge            at most 10 ns     3.45 ns      ff_hot_low_vdd       3.26 ns
=====================  ================  ===========  ===================  ====================

Every row is met. The filter's corner comes closest to its bound, 0.48 kHz
above 4.5 kHz with high resistors and capacitors.
