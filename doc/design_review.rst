Design review
=============

The plan was reviewed before any circuit was drawn, and again later from the
specification and the plan alone. When the output array was split for drawing,
and the bias-loss and windup cures were planned, the changed plan went to one
more independent review, which had no part in them (N1 to N4). The class-AB
sink, the power-up hold and the reference switches without PMOS halves were
reviewed the same way before they were designed in (R11 to R14), and so was the
column rail's plan (S1 to S5). Each finding
below names the failing case that was worked through, how serious it is, what
was changed, and the test or run that now covers it. Figures quoted as results
come from the runs named in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Outer loop at ff_hot with no load. The idle pass device sits in deep
       weak inversion, so the no-load follower bandwidth came close to the
       outer crossover and the margin fell to 28 to 51 degrees. The shunt loop
       also lost margin with a small X capacitor and no account of the 80 MHz
       wiring zero.
     - high
     - Sink current split between follower bias and idle pass current, a
       follower four times wider than planned, Rz near 0.9 kohm (above the
       planned range, because 600 ohm left the ff_hot bandwidth short) with
       Cz at 200 pF, a 12 kohm nulling resistor in the amplifier and a
       feed-forward capacitor across the upper divider resistor.
     - ``pm_outer``, ``crossover_outer`` and ``pm_inner`` at 0 and 10 mA at
       every corner. The loop benches print margin and crossover for every
       code, and the ``follower`` bench gives the no-load follower bandwidth,
       recorded in the design notes at tt and ff_hot.
   * - R2
     - Reference at 1.182 V through the 1 kohm source with a 10 uA string.
       The source drop put the untrimmed 1.7 V code 11 to 14 mV low and left
       the trim range short on one side.
     - high
     - String of at least 400 kohm, nominal level midway between trim codes
       7 and 8 with the 1 kohm source in place, trim step up to 0.36% if the
       mismatch run asks for it.
     - ``level_error`` and ``level_error_mismatch`` at 1.182 and 1.218 V. The
       level bench prints the midpoint between trim codes 7 and 8 and the
       trim code it picks.
   * - R3
     - CI time. At the plan's first count of runs the sign-off took about an
       hour on 8 cores.
     - medium
     - The pre-trim spread shares the mismatch runs, and a level run is one
       ngspice run of operating points.
     - ``.ci/run`` prints the wall time of the sign-off.
   * - R4
     - Noise read through fully-on switches. The PDK gives a fully-on
       nfet_g5v0d10v5 negative thermal noise in ``.noise``.
     - medium
     - The run showed that length and overdrive, not the device kind, decide
       the reading. The NMOS of every switch that is on in the reference
       path is a native nfet_05v0_nvt, at L=4 in the tree and L=3 in the
       trim, lengths at which the noise reads positive.
     - ``tests/test_switch_noise.py`` runs ``.noise`` on one on switch of
       each kind; ``noise_stretch``.
   * - R5
     - Windup on a downward code change while the follower is cut off, and a
       slow load release while X and Cz are lifted by the bias source alone.
     - medium
     - The vg limit was built on a scratch copy and made the downward
       changes slower (see N1), so it is not in the design. The cure is in
       the amplifier's compensation (design notes, windup), and the release
       overshoot and settling are printed by the step and function benches.
       The release itself is left to the class-AB sinking path of later
       work.
     - ``code_change`` at every corner. The function bench measures each
       level 5 us after a 1 us row-reset pulse and prints the release
       overshoot; the codestep bench covers every adjacent change up and
       down at no load.
   * - R6
     - Undershoot at 85 C sits near its limit, and every picofarad that
       extraction adds to X makes it worse.
     - medium
     - Follower idle current set against the X swing, X kept short in the
       layout.
     - ``undershoot`` and ``recovery`` at every corner, on the extracted
       output array since it was drawn. The step bench prints the
       follower's drain-source voltage at 10 mA.
   * - C1
     - A vg clamp referenced one gate-source voltage below the output acts
       2 Vgs below the follower's need. At ss_cold it never acts, and at
       ff_hot its threshold lies above the settled gate, so it would fight
       the loop in steady state.
     - high
     - The plan's clamp was not built. The replica-referenced limit that
       this finding asked for was built on a scratch copy and dropped (N1).
     - ``code_change`` at every corner and at the crossings.
   * - C2
     - Stepping code and trim with ``alterparam`` and ``reset`` was said to
       redraw the mismatch terms, so a trimmed sample would not be the die
       that is checked.
     - wrong for this ngspice
     - A short run showed that ngspice 45 keeps the draw through
       ``alterparam`` and ``reset``. The level bench steps sources with
       ``alter`` only in any case, and repeats its first operating point at
       the end, failing if the level moved by more than 1 uV.
     - ``tests/test_mismatch_draw.py``; ``repeat_uv`` in every level run.
   * - F1
     - Bias loss drives the rail to the supply: with the supply up and no
       bias current the follower's source is off, the pass device turns
       fully on and the output rose to about 3.0 V at ff_hot, then fell
       470 mV below its level when the bias arrived.
     - high
     - A bias detector in the bias mirrors holds the shunt node at vdd and
       the follower gates at vss while the bias is below about a fifth of
       its value, and a 9 pF capacitor on the amplifier's bias node ramps
       its currents when the bias arrives, a soft start (design notes, bias
       loss and the ss_low_rc crossing).
     - ``bias_loss_peak`` and ``bias_loss_settle`` on the ``biasloss``
       bench at every corner and at the crossings, codes 0 and 7.
   * - F2
     - Down-step windup: code_change was 930 ns at ff_hot, as the
       amplifier wound the follower gate down while the class-A sink
       slewed the output.
     - high
     - Compensation: 14 kohm and 9.8 pF in place of 12 kohm and 7.8 pF
       (design notes, windup); the replica limit was worse (N1).
     - ``code_change`` at every corner and at the crossings; 735 ns at
       ff_hot in the sign-off run of the README.
   * - F3
     - Undershoot margin: 77.4 of 80 mV at ff_hot before the array's
       wiring was known.
     - high
     - Larger gate-hold capacitor, Rz at 1.2 kohm, wider bias source, a
       smaller pass device (design notes, undershoot margin).
     - ``undershoot``, ``recovery`` and ``pm_inner`` at every corner on
       the extracted array, and at the crossings.
   * - F4
     - Release: the output overshoots by about 93 mV at ff_hot when the
       10 mA step ends, with only the class-A sink to pull it down.
     - medium
     - No cure here: the class-AB sinking path of later work. The figures
       are printed and listed in the README.
     - ``release_overshoot_mv`` and ``release_settle_ns`` of the step
       bench, and the release overshoot of the function bench, at every
       corner; no row judges them.
   * - F5
     - One slice, eight instances: the core was eight copies of the same
       devices written out flat.
     - low
     - One slice subcircuit, instanced eight times in the array as in the
       layout.
     - LVS of the drawn array against that netlist, in the array's own
       configuration.
   * - N1
     - The replica limit keeps the Miller integrator integrating behind
       the clamp, and its floor slows the gate when the error reverses:
       code change 930 to 1174 ns on the review's scratch copy, 1217 ns on a
       second scratch copy.
     - high
     - Limit dropped; windup cured in the compensation (F2).
     - ``code_change`` at every corner.
   * - N2
     - The replica limit doubles the release overshoot at ff_hot (64 to
       140 mV, settling 0.60 to 3.3 us on the review's scratch copy).
     - high
     - Limit dropped.
     - ``release_overshoot_mv`` and ``release_settle_ns`` of the step
       bench.
   * - N3
     - The limit's clamp device cannot turn on at the top codes at ss_cold,
       where it would need 1.38 V of gate-source voltage.
     - low
     - Limit dropped.
     - None needed.
   * - N4
     - Start-up overshoot when the bias arrives late at the 1.7 V code:
       1.783 V at ff_hot and 1.773 V at ss_cold on the review's scratch copy,
       with the hold in place and the old compensation.
     - high
     - With the new compensation and the soft start the peak at the 1.7 V
       code is the settled level at every corner and crossing. At the
       1.0 V code the output still rises to about 1.2 V before it settles;
       no row applies to that (design notes, bias loss).
     - ``bias_loss_peak`` at codes 0 and 7, every corner and the
       crossings.
   * - F6
     - Power-up at code 7, bias present, 10 us ramp: the output follows
       the supply to 1.99 V at tt while the amplifier is saturated, then
       dips to 1.60 V; a 100 us ramp still overshoots 92 mV.
     - high
     - The hold is kept until a replica of the amplifier's input stage has
       the headroom for the selected tap, and a soft-start ramp on a third
       amplifier input then brings the level up from below (R12).
     - ``powerup_overshoot`` and ``powerup_settle``.
   * - F7
     - Code change 7 to 0 at no load: the class-A sinks slew 1 nF at
       0.36 V/us, vg winds to 0 V, the output undershoots to 0.588 V and
       settles in 3.8 us.
     - medium
     - The class-AB sink slews the output at milliamperes, so the follower
       is cut off only briefly and vg does not wind up.
     - ``fullscale_settle`` and ``fullscale_past``, both ways.
   * - F8
     - Supply at 0 V, vref 1.2 V behind 1 kohm: the vref pin draws 162 to
       228 uA into vdd through the PMOS halves of the trim and tree
       switches.
     - medium
     - The PMOS halves are removed; every switched node sits at or below
       1.22 V, so the native switches pass it alone.
     - ``unpowered_vref`` at codes 0 and 7.
   * - F9
     - Release of the 10 mA load: 45 mV over at tt and 64 mV at ff_hot,
       0.26 to 0.69 us to settle, with the class-A sinks alone.
     - medium
     - The class-AB sink, a smaller pass device and a larger Rz (R11).
     - ``release_overshoot`` and ``release_settle``.
   * - R11
     - Release at ff_hot, 10 to 0 mA, code 0, with the sink coupled from
       the shunt node and Rz 1.2 kohm: 55.0 mV over, settled in 395 ns
       after a 20 us step, 57.4 mV and 435 ns after a 1 us row-reset pulse.
       The sink is driven by the shunt node's rise, the same slow edge that
       turns the pass device off.
     - high
     - The sinks carry the DC sink current (30 uA idle each at L=1 um),
       the pass device went from 8 to 6 mm and Rz to 2.4 kohm, which speed
       the pass device's turn-off. The fourth attempt meets the row: 37.2 mV
       at ff_hot on the extracted array (record of attempts on the release
       overshoot).
     - ``release_overshoot`` and ``release_settle`` at codes 0 and 7,
       every corner, extracted array; the function bench prints the
       overshoot after each 1 us pulse.
   * - R12
     - Power-up after the hold lets go: the amplifier is saturated and the
       tail's rise kicks the tap through the input devices' gate
       capacitance. Code 0 at ff_hot peaks at 1.26 to 1.44 V, code 7 at tt
       78 to 84 mV over, on the review's scratch copy.
     - high
     - A third amplifier input on a soft-start ramp (0.25 V/us after the
       hold lets go), so the loop stays closed and the tail rises slowly;
       the headroom replica's drain held by a diode, so the supply ramp does
       not reach the tap; 40 kohm in the replica so that it asks for the
       output's headroom at the top code. Power-up overshoot is then at most
       7.1 mV on the schematic at every corner, code and ramp.
     - ``powerup_overshoot`` and ``powerup_settle`` at codes 0, 5 and 7,
       ramps of 1, 10 and 100 us, every corner.
   * - R13
     - The hold has no hysteresis; at tt, code 7, 10 us ramp it toggled
       within 200 ns of its release on the review's copy.
     - medium
     - The detector's node is pulled down harder while running, and 20 kohm
       of the replica's resistor is shorted, about 0.2 V of supply of
       hysteresis. The design's own first version chattered too (design
       notes, power-up); it now lets go once per ramp at every corner and
       crossing.
     - ``powerup_overshoot`` at every corner, code and ramp.
   * - R14
     - Output-cell current at the top code: the L=0.5 um sinks carry 3.7 to
       5.4 uA each against their diode's 2.5 uA, and the array took 400 to
       405 uA at code 7 with 40 uA class-A sinks.
     - medium
     - The DC sink current moved into the class-AB sinks at L=1 um, with
       5 uA of class-A sink left; the iq bench prints the output cells'
       share, 346 to 372 uA.
     - ``output_cells_current`` at every corner.
   * - S1
     - Column rail at 20 mA and 100 kHz. The pixel stage rejects about
       17 dB with its loop open; the column rail's no-load follower pole
       near 1 MHz at ff_hot holds its outer crossover under 0.9 MHz, so its
       loop adds only 15 to 20 dB, and reusing ``error_amp`` fails the
       no-load margin instead.
     - high
     - The column stage's own rejection was run with the loop open before
       sizing (46.8 dB at tt, 39.3 dB at ss_cold); the follower's output
       conductance limits it at ss_cold (design notes, column rail). The
       follower is at L=2 um and ``col_amp`` crosses over near 0.75 MHz.
     - ``col_psrr`` (40 dB) and its stretch row at 20 mA, ``col_pm_outer``
       and ``col_pm_inner`` at 0 and 20 mA at every corner;
       ``col_psrr_open`` prints the stage's figure with the loop open.
   * - S2
     - Release from 20 mA to 0 into 2 nF at ff_hot. The pixel rail's
       release scaled to 25 to 35 pF of pass gate and about 110 uA of
       follower bias gives 165 to 330 mV, a peak of 1.97 to 2.13 V.
     - high
     - The first run on the first column stage was this release: 238 mV,
       2.036 V at the pin. The design has 160 uA of follower bias, class-AB
       sinks, a 10 uA pull-up on the shunt node coupled from the output, and
       a 400 ohm, 45 pF shunt network returned to the output, so that the
       output's rise lifts the shunt node at a release.
     - ``col_ceiling_release`` (1.95 V at the pin) at every corner.
   * - S3
     - Both ends of the filter's corner. A 0 to 7 code change draws about
       0.42 pC through tap 17, so a corner above 17.5 kHz fails the 2 mV
       disturbance row at ff_hot; trim switches that close during power-up
       move tap 17 by up to 50 mV, so a corner under 11.5 kHz fails the
       100 us settling with a late reference at ss_cold.
     - medium
     - 40 pF, 38 pF of it to the reference pin, so that a late reference
       charges the filter through the pin and not through the string; the
       late reference then no longer sets a lower bound on the corner, and
       the resistance is 550 kohm (22 string units), 7.2 kHz at nominal
       passives, so that what the column amplifier couples in at start-up
       drains slowly into tap 17 (design notes, the filter).
     - ``col_disturbance`` at every corner, ``col_latevref_settle`` and
       ``col_powerup_settle`` at every corner.
   * - S4
     - Column level over mismatch. The trim cancels the pixel rail's own
       offset by moving the string, and the column rail inherits that move
       (about 2.9 mV sigma at 1.8 V) on top of its own amplifier's 2.45 mV
       with ``error_amp`` and its divider's 0.5 mV: about 14.5 mV at
       3 sigma with the trim's half step, against 15 mV.
     - medium
     - ``col_amp`` has twice the input pair's area and four times the
       mirror's, and ``col_divider`` is 27 equal units no smaller than a
       string unit. The plan's four times the pair's area kicked the
       filtered reference at start-up and lifted the pixel rail past its
       bias-loss row through tap 17 (design notes, the column amplifier).
     - ``col_level`` at every corner and reference, and
       ``col_level_mismatch`` over the 40 mismatch samples at both ends of
       the reference spread; the trim bench splits each part's column error
       into the string's share and the column rail's own, and the trim
       report gives both rails' spread before and after trim (design notes,
       level over mismatch).
   * - S5
     - CI time once the column array is drawn: 1000 to 1300 extracted
       devices would take today's 779 s of sign-off past 30 minutes.
     - medium
     - The column array is a schematic for now (twenty slices of five
       devices); each new bench's run time is recorded in the design notes.
       Drawing the column array is later work. With the string, trim,
       dividers, filter, mirrors and drivers drawn (619 extracted
       devices, 399 of them the string's and trim's resistor units with
       their dummies) the sign-off took 1577 s in CI at commit 90d5b69, and
       1468 s at b5121e2 with the trim bench on the KLU solver.
     - ``.ci/run`` prints the sign-off wall time.
   * - S6
     - Light load leaves the column shunt loop under 45 degrees and 2 mA steps
       over 10 mV, and the pixel rail's impedance high at no load; power-up
       with 10 mA overshoots.
     - medium
     - None; the datasheet states each.
     - No row.

What the review checked and found in order: the hold while the bias is
absent (at most 0.16 V), the quiescent current (560 to 570 uA), and the
replica threshold (30 mV at ss_cold, 22 mV at ff_hot). What it did not check:
phase margin with the larger Rz, mismatch, the crossings and the extracted
array; those come from the runs named above.

The review of the class-AB sink and the power-up hold (R11 to R14) ran 17
scratch ngspice sessions on schematic copies of the cells as they stood when
it started, with its own build of the headroom detector from the plan's text.
It found no fault in the loops' margins with the sink (pm_inner 53.8 degrees
at tt and 10 mA, pm_outer 71.6 degrees at ff_hot and no load), in the load
step, in the full-scale code change (967 and 754 ns at ff_hot, 17 mV past the
level), in a late reference, or in the reference pin with the supply at 0 V
(about 2.6 uA). The late reference is now a bench of its own
(``latevref``, reference arriving 20 us after the supply is up, codes 0
and 7) with project rows on its overshoot and settling. It did not run the extracted array or mismatch.
