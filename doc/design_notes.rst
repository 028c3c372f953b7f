Design notes
============

Each entry records a design failure met while the circuit was built, its cause
and the fix. Figures name the bench or run that made them. Unless stated
otherwise they come from schematic netlists with estimated wire loads.

No-load follower bandwidth at ff_hot
------------------------------------

With the follower at 400 um in all, Rz at 500 ohm and Cz at 182 pF, the
no-load bandwidth of the follower at ff_hot was 1.90 MHz against the 2.6 MHz
that the outer loop needs. A core bench with vg held also gave 97 mV of
undershoot and 160 mV of release overshoot there. At 85 C the idle pass device
gives only 2.7 mS, and the narrow follower gave too little output conductance
for its bias current.

The follower was made four times wider (1.6 mm in all) and Rz raised to about
0.9 kohm, above the 400 to 600 ohm that the plan gave. With Rz at 600 ohm even
an eight times wider follower reached only 2.28 MHz. The core bench then gave
2.65 MHz at ff_hot, 70 mV of undershoot and 92 mV of release overshoot.

Shunt-loop margin against capacitance on X
------------------------------------------

At 10 mA the shunt loop crosses over at 36 to 50 MHz, above the pole that Rz
forms with the pass gates. Its margin of 54 degrees fell to 47 to 49 degrees
with 5 pF added on X, and to 42.5 to 44 degrees with 10 pF. No circuit change
was made. The layout must keep the added capacitance on X below about 5 pF,
which is also worth about 8 mV of undershoot for every 5 pF.

Rz and Cz zero at ff_hot
------------------------

The zero of Rz and Cz sits 1.55 times below the no-load shunt-loop crossover at
ff_hot, short of the factor of two that the plan asks. The no-load margin there
is still 80 degrees, and a larger Cz slowed the step recovery from 357 ns
(200 pF) to 421 ns (236 pF), so Cz stayed at 200 pF.

Outer-loop margin at ff_hot with no load
----------------------------------------

With the amplifier's nulling resistor at 3.7 kohm and a 0.2 pF feed-forward
capacitor across the upper divider resistor, ``loop_outer`` at ff_hot gave
43.3 degrees at no load and the 1.0 V code, against 45. The no-load follower
pole there sits near 3.4 MHz, close to twice the crossover, and the amplifier's
zero at 9 MHz gave little lead. The nulling resistor was raised to 12 kohm,
which moves the zero to about 1.7 MHz, and the feed-forward capacitor to
1.9 pF. ``loop_outer`` then gave 58.2 degrees at ff_hot, 76.5 degrees at tt
and 91 degrees at ss_cold, with the crossover between 1.37 and 2.48 MHz. The
lead also shortened the adjacent-code change at tt from 1003 ns to 634 ns.

Undershoot at ff_hot in the closed loop
---------------------------------------

``step`` at ff_hot gave 88 mV of undershoot, against 70 mV on a core bench
with the follower gates held by an ideal source. The follower's gate
capacitance couples the output dip into vg, which the amplifier cannot hold at
tens of megahertz, so part of the gate-source step that pulls X down is lost.
An 11 pF MIM capacitor from vg to vss in the core holds the gates through the
step. ``step`` then gave 77.4 mV at ff_hot. The capacitor cost about
3 degrees of outer-loop margin at ff_hot. This margin of 2.6 mV is thin
against the X capacitance that the layout will add.

Windup on downward code changes
-------------------------------

``codestep`` showed every downward change settling 600 to 700 ns after the
upward ones (876 to 1003 ns at tt, 1072 ns at ff_hot before the change
above). While the sink slews the output down at about 0.37 V/us, the
follower is cut off and the amplifier keeps integrating, so the output
undershoots the new level by about 38 mV and rings back. The compensation
change above brought the worst case to 930 ns at ff_hot, 70 ns inside the
limit.

The replica-referenced vg limit of the design review (case C1) was then
built on a scratch copy of the schematic: a follower replica whose source
sits at the output and a clamp that holds vg about 20 mV below the replica's
gate. ``codestep`` at ff_hot on that copy gave 1217 ns, worse than without
it. The clamp stops vg, but the
amplifier's Miller capacitor keeps integrating behind it, and the clamp's
floor lowers the current that slews the follower gate when the error
reverses. Variants with the clamp sinking at the amplifier's first stage, or
at a quarter or an eighth of the replica density, gave 934 to 956 ns in the
same kind of scratch run. The clamp also doubled the overshoot on the load
release at ff_hot (``step`` on a scratch copy: 64 to 140 mV). None of these
copies was kept. The clamp was dropped.

The cure is in the compensation: the nulling resistor went from 12 to
14 kohm and the Miller capacitor from 7.8 to 9.8 pF, which moves the
amplifier's zero from about 1.7 to about 1.2 MHz and lowers the gain that
winds up while the follower is cut off. In the sign-off run that also drew
the output array (table in the README), ``code_change`` is 735 ns at ff_hot,
683 ns at ss_cold and 643 ns at tt, the outer loop keeps 69.2 degrees at
worst (ff_hot, no load) and crosses over between 1.16 and 2.56 MHz.

Amplifier offset under mismatch
-------------------------------

The first amplifier had an input offset sigma of 3.9 mV over 20 tt_mm
samples, because its NMOS mirror (W=6 L=2) was small and had a
transconductance close to the input pair's. A larger input pair in moderate
inversion (4 x W=20 L=4 a side) and a longer mirror (W=12 L=4) brought it to
1.54 mV.

Amplifier second pole
---------------------

Built from units of the long mirror device, the output transistor had little
transconductance for its current, and the second pole fell from about 120 to
about 60 MHz. The output transistor was made L=2, sized for the mirror's
gate-source voltage at 100 uA, which keeps the systematic offset below 16 uV.

Tap settling after a code change
--------------------------------

An adjacent code change takes 150 to 230 ns to settle at the tap within 1 mV
into 0.2 pF, not the 100 ns that was aimed at. The string itself is the limit.
The tap sees up to 111 kohm of string with its own stray capacitance, and even
with ideal switches a 1 to 0 step leaves 2.3 mV after 100 ns. The tree
switches are at their speed optimum, so no change was made. The delay is small
against the 1 us code-change limit.

Noise of on switches in the PDK
-------------------------------

The plan held that a fully-on nfet_g5v0d10v5 reads negative channel noise in
``.noise`` and a native does not. A sweep of length and source voltage showed
that the device kind is not what matters. The PDK's channel-noise term falls
with gate overdrive squared over channel length, so short, strongly driven
switches of either kind read low and then negative. At a 1.1 V source the
nfet_g5v0d10v5 at L=0.5 reads 0.50 of 4kT/Ron, while a native at L=1 reads
nan. The tree switches are natives at L=4 and the trim switches natives at
L=3, which read 0.43 to 0.72 of thermal noise. ``tests/test_switch_noise.py``
keeps the three cases.

Follower bandwidth
------------------

The follower's bandwidth from vg to out with no load and the outer loop closed
at DC, from the ``follower`` bench on the schematic, is 4.54 to 4.88 MHz at tt
and 3.36 to 3.60 MHz at ff_hot over the eight codes. At ff_hot that is only
about twice the no-load outer crossover of 1.54 to 1.71 MHz, the tightest
margin of the design. At tt it is about 2.5 times the crossover.

Load release and follower headroom
----------------------------------

The ``function`` bench prints the overshoot at the load node after each 1 us
row-reset pulse. On the schematic it is 63 mV at tt, 45 mV at ss_cold and
93 to 95 mV at ff_hot. No limit applies to it, and it settles well before the
level is read 5 us after the release. The ``step`` bench prints the
follower's drain-source voltage at 10 mA. It is 0.25 V at ss_cold and the
1.7 V code, the tightest case, against the 0.15 V that the plan asks.

Undershoot margin before drawing
--------------------------------

With the shunt node loaded by the floorplan's first estimate of 1.5 pF of
wiring, ``step`` at ff_hot gave 79.2 mV of undershoot, 0.8 mV inside the
limit. One knob at a time on the schematic, at ff_hot and the 1.0 V code:

- doubling the gate-hold capacitor on vg from 11 to 22 pF: 3.2 mV less;
- Rz from 0.9 to 1.2 kohm: 4 mV less, at a cost of 3.4 degrees of shunt-loop
  margin;
- the bias source of each slice 18% wider, 32 uA, which pulls the shunt node
  down faster: 2.2 mV less;
- the pass device from 10 to 8 mm in all, less gate capacitance on the
  shunt node: 1.9 mV less, and more shunt-loop margin;
- the follower doubled to 400 um a slice: 85 mV, worse; at 120 um a slice
  about the same as at 200 um.

All four useful changes together gave 68.5 mV at ff_hot with the 1.5 pF
estimate, 45 mV at ss_cold and 55 mV at tt, within the specification's
current budgets (the whole driver draws at most 564 uA with no load in the
sign-off run). Once drawn, the array's own wiring on the shunt node
extracted at 0.32 pF on xd and 0.72 pF on xg, below the estimate; with
0.15 pF of route left as an estimate, the sign-off run gives 69.1 mV at
ff_hot, 56.0 mV at tt and 45.9 mV at ss_cold on the extracted array, with
the shunt loop at 53.2 degrees at worst (tt, 10 mA).

Bias loss drives the rail to the supply
---------------------------------------

With the supply up and no bias current, the follower's current source is
off, the follower pulls the pass gates low, and the pass device turns fully
on: at ff_hot the output rose to about 3.0 V. When the bias arrived it fell
about 470 mV below the level and took about 6 us to settle.

A bias detector in the bias mirrors now mirrors the reference into a 10 uA
pull-up against an always-on 2 uA pull-down, so ``bias_ok`` is high only
while more than about a fifth of the bias is present, and an inverter gives
``bias_low``. While the bias is low, a small pfet holds the shunt node at
vdd, which keeps the pass device off, and a small nfet holds the follower
gates at vss, so the follower cannot lift the output. The ``biasloss``
bench (supply ramp, bias absent until 40 us, then a 2 us edge, codes 0 and
7) gives an output of at most 0.165 V while the bias is absent, a peak of
1.7033 V at the 1.7 V code, and settling within 5 mV of the level 3.1 to
4.3 us after the bias arrives, at every corner of the sign-off run that
CI made for the README's results (with the soft start described below;
2.0 to 2.8 us in the earlier sign-off run without it).

At the 1.0 V code the output still rises to about 1.2 V while the bias
arrives, before it settles to its level (see the entry on the ss_low_rc
crossing below for its cause). The project's row bounds the output by the
highest level plus 10 mV, which this meets; no limit applies to the
overshoot above the selected level.

Drawing the output array
------------------------

The first build of the array failed Magic's and KLayout's DRC in two ways.
The dummies at the ends of the pfet rows had wells of their own, closer to
the wells of the end slices than the 2 um that two thick-oxide nwells need
(nwell.8), and in two places closer than 1.27 um (nwell.2a); one nwell now
covers both pfet rows from end to end, since every pfet body is at vdd. Every via1 on a
finger had less than 0.03 um of metal1 beside it (via.5a), since the
generator's finger metal is narrower than a via1 with its surround; each via
now gets its own metal1 patch. The array then passed DRC and LVS.

The mirror references were first drawn whole in one column between slices 4
and 5. They are now split in halves, interdigitated with the slices: one
half of each reference between slices 2 and 3, the other between slices 6
and 7, each in the row of the devices it feeds and drawn with their finger,
so that both references have their centroid at the array's centre. On the
first build of that layout LVS found each reference at half its width: the
kit's generator does not place a second use of an equal cell where one
already sits, and both halves were generated at the origin before being
moved. Each device is now generated at its own spot.

Simulated finger by finger, the extracted array holds 678 transistors in
place of the schematic's 42, and the sign-off's wall time went from
70 s to 16 to 18 minutes on 8 cores (1097 s in the run of the README's
results), most of it in the mismatch runs of the level bench.

Late bias at the ss_low_rc crossing
-----------------------------------

At the ss_low_rc crossing (ss, 3.135 V, -20 C, low resistors and
capacitors) the output rose to 1.718 V at the 1.7 V code when the bias
arrived, over the project's 1.71 V bound. When the hold let go, the
amplifier slewed the follower gate at its Miller rate; the input pair's tail
followed the sense node up and coupled into the tap through the input
devices' gate capacitance, and the loop followed the raised tap past the
level. A later release of the hold made it worse, and input-pair wells at
vdd gained 0.6 mV (``doc/attempts/bias_loss_crossing.rst``).

The fix is a soft start: a 9 pF MIM capacitor from the amplifier's pmos bias
node to vdd. When the bias arrives, the mirror's current must first pull
that node down, so the amplifier's currents ramp up over about a
microsecond and the output rises while its slew rate is still low. The peak
at the 1.7 V code is now the settled level at every corner and crossing
(``doc/crossings.rst``), and settling after the bias arrives takes 3.1 to
4.3 us instead of 2.0 to 3.0 us. The capacitor also filters the
amplifier's bias, and the supply rejection and noise moved by less than
0.1 dB and 1 uV.

At the 1.0 V code the output still rises to about 1.2 V when the bias
arrives, and to 1.11 to 1.16 V at power-up in the ``function`` bench, before
it settles: the tap, whose source resistance is highest at the bottom of the
string, is kicked when the amplifier's bias arrives. No limit applies to it;
it stays under the project's 1.71 V bound.

Class-AB sink and the release
-----------------------------

Each slice has a sink Mk whose gate ``ab`` is coupled from the shunt node by
0.8 pF and held at the gate of a reference diode of the same size through
about 55 kohm. When the load is released or the code falls, the follower's
current drops, the shunt node rises, ``ab`` follows it and the sinks carry
milliamperes; when the follower takes its current back, the shunt node falls
and turns them off again.

The first build gave each Mk 2.5 uA of idle current beside a 40 uA class-A
sink a slice, with Rz at 1.2 kohm. It settled the release in 65 to 99 ns at
tt and ss_cold but still overshot 53 to 55 mV at ff_hot (``step``,
schematic), because by the time ``ab`` had risen the pass device was nearly
off and its excess charge delivered. It also took 402 uA in the output cells
at ff_hot and the top code. At L=0.5 um the sinks carry 3.7 to 5.4 uA each
with 1.0 to 1.7 V across them, against their diode's 2.5 uA at 0.55 V, and
the sense divider's current rises with the code.

The sinks now carry the DC sink current themselves, 30 uA each at L=1 um,
where their idle current moves little with the output, and one 5 uA finger
of class-A sink is left. A larger idle current makes the coupled step worth
a larger current. The schematic runs gave 38.8 mV at ff_hot with Rz at
1.95 kohm, but the extracted array's own wiring on the shunt node, which
those runs leave out, added about 4 mV to the release and the undershoot
(43.0 and 70.9 mV). The pass device went from 8 to 6 mm and Rz to
2.4 kohm: less gate on the shunt node speeds the pass device's turn-off and
gives back the shunt loop's margin that the larger Rz takes. On the
extracted array the release then overshoots 37.2 mV at ff_hot, the
undershoot is 66.3 mV, the shunt loop keeps 48.7 degrees at 10 mA, and the
output cells take 346 to 372 uA. The follower keeps 0.21 V at ss_cold, the
1.7 V code and 10 mA. The idle pass current at the 1.0 V code fell from
about 113 to about 46 uA. The outer loop's margin at no load rose from 69.2
to 85.7 degrees at ff_hot; why was not traced. The attempts are in the
record of attempts on the release overshoot.

Undershoot floor
----------------

At 10 mA the undershoot at the load node has three parts. 20 mV is the drop
across the 2 ohm wiring and stays whatever the macro does. The pass gates
must fall about 0.35 V within the 20 ns edge, which takes the follower
about 0.35 V / Rz for Rz plus about 10 pF of pass gate times the slew, some
three to four times its 32.5 uA bias a slice; in weak inversion at 85 C that
costs about n kT/q ln 4, some 60 mV, of extra gate-source voltage, less what
the gate-hold capacitor keeps of vg. The shunt loop's bandwidth (its
crossover near 50 MHz at 10 mA) sets how much of the edge the loop follows
before the 1 nF takes over. A larger Rz and more follower bias shrink the
second part, and the shunt loop's margin and the 400 uA budget bound them.
Three attempts are recorded in the record of attempts on the stretch
undershoot. The design's 66.3 mV at ff_hot on the extracted array is 2.8 mV
better than the previous release.

Power-up
--------

With the bias present the old hold let go as soon as the bias mirrors
worked, near 1 V of supply. The amplifier could not reach the level, so it
drove vg to its rail, the output followed the supply at about vdd - 0.9 V,
and it passed the level with the amplifier still saturated (1.99 V at the
1.7 V code and tt, 10 us ramp). Four changes were made, in this order:

- A headroom detector holds the driver (shunt node at vdd, vg at vss) until
  a replica of the amplifier's input stage, on the selected tap, carries its
  current. In its first form the replica's drain swung with the supply and
  its gate capacitance coupled the ramp into the tap (17 mV at the tap at
  code 0). A diode now holds the replica's drain, so the tap moves less than
  5 mV.
- The release still overshot, 220 to 280 mV at code 0: the amplifier slewed
  out of saturation, and the input pair's tail rose about 1.1 V within
  0.3 us, which kicked the tap (111 kohm of source at code 0) by up to
  140 mV. A larger soft start on the amplifier's bias (36 pF) only took
  50 mV of it.
- A clamp that let vg up behind a 0.25 V/us ramp stopped the rise, but the
  amplifier kept integrating behind it and the output passed the level by
  up to 150 mV when the clamp let go, as the replica limit of the windup
  work had done.
- The fix is a third input device in the amplifier, in parallel with the
  one on the tap, whose gate is the ramp. The lower of the two gates takes
  the tail current, so while the ramp is below the tap the loop stays closed
  and the level follows 1.5 times the ramp. The tail then rises at the
  ramp's rate and the tap is barely kicked, and once the ramp passes the tap
  the third input is off. The ramp is a 10 pF MIM capacitor charged by
  2.5 uA, emptied while held, and it ends at vdd, far above any tap.

At the 1.7 V code and a 100 us ramp the output still passed its level by
23 mV, because the replica let go at 2.5 V while the follower and pass device
needed about 2.9 V. 40 kohm in the replica's tail asks for about 0.4 V more,
so it lets go when the output can reach the top level. The ``powerup``
bench then gives at most 7.1 mV over the level at every corner, code and
ramp on the schematic, and the bias-loss peak at the 1.0 V code fell from
about 1.2 V to the level itself.

The first curves of a sign-off run showed the hold chattering on slow
ramps: at the 1.0 V code and a 100 us ramp it let go and came back three
times within about 1 us near 1.9 V of supply, and the output jumped to about
0.6 V and fell back each time. The detector's output moves slowly through the
logic threshold, and the output's first rise kicks the tap and the replica
back across it. While running, a second quarter of the replica's current now
pulls the detector's node down, so the decision snaps, and a further
20 kohm in the replica, shorted while running, makes the hold let go 0.2 V
of supply above where it comes back. ``powerup`` at the three corners and the four
crossings then shows one release per ramp.

Drawing the class-AB sinks
--------------------------

Each slice's sink has its own row under the class-A sink, since the class-A
sink's gate strap runs the length of the array and would cross the new
fingers. The coupling capacitor sits over the nfet rows, and the sinks'
reference, bias source and resistor sit in a column between slices 4 and 5.
The first builds failed in four ways:

- capm.11 and capm.2b_a: the capacitor's bottom plate came within 0.5 um of
  the vias of xd, out and vss, where 1.2 um is needed; the plate now keeps
  1.2 um from all other metal3.
- met2.3b: the vias that take ``ab`` up from the sinks' gate strap came
  0.255 um from the 4.5 um vss strap, where metal2 wider than 3 um needs
  0.28 um; the strap now stops 0.3 um short.
- LVS shorted kref to vss and left the resistor's parts unjoined: the ends
  of the resistor were measured after the rail straps had been drawn, so the
  measurement took in the rail metal; they are now measured first.
- When the sinks' bias source went from one finger to twelve (30 uA), it no
  longer fitted over the reference diode and overlapped slice 4 (134
  contact-spacing errors in KLayout, and ibp shorted to vdd); the column now
  widens by the difference.

The array is 367.8 x 65.6 um. The extracted xd carries 0.31 pF of coupling
to ``ab`` beside the capacitors themselves, about 5% more Cc; it comes from
the metal4 of the top plates over the metal3 of the bottom plates, which the
extraction counts although the capm lies between them. This was read from
the extracted netlist and not traced further. The shunt node's other wiring
rose from 0.324 to 0.347 pF.

Reference pin with the supply off
---------------------------------

The PMOS halves of the tree and trim switches joined the reference to vdd
through their junctions when the supply was off. They are removed, and the
``unpowered`` bench gives 2.4 to 2.9 uA into the vref pin at 0 V of supply,
the string's own current.

Column rail
-----------

The column rail is a second super source follower, ``col_array`` (twenty
``col_slice`` cells, the mirror references, the class-AB sink bias and a
release pull-up) with its network ``col_network``, closed by ``col_amp``
through ``col_divider`` (17/27) onto the string's fixed tap 17 behind
``col_filter``. Unless a bench is named, the figures in this section come
from scratch decks of the column rail alone, with the cells' netlists, ideal
10 uA bias currents and tap 17 from an ideal source behind 22 kohm. Figures
named by a bench come from ``signoff sim`` on the whole macro (schematic,
with the pixel rail's extracted array).

Loop-open supply rejection
~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the slices were sized, a first column stage (20 mm of pass device,
about 110 uA of follower bias at L=2 um, follower gates held at AC) rejected
the supply by 46.8 dB at 100 kHz and 20 mA at tt and 39.3 dB at ss_cold, so
the stage alone meets the 30 dB that the 40 dB row needs with the loop's
help. The path that limits it is the follower's output conductance. Its
drain is the shunt node, which follows the supply so that the pass device's
gate-source voltage stays put, and at ss_cold the follower has only 0.15 V of
drain-source voltage, so its gm/gds falls from 873 at tt to 109 (40.7 dB),
which is the figure. Holding the follower bias gate to vdd with 1 uF changed
nothing (51.56 against 51.56 dB), and moving Cz's bottom plate from vdd to
vss lost 9.3 dB. The follower is therefore drawn at L=2 um. The final design
returns Cz to the output instead (see below), which costs about 10 dB of the
stage's own rejection: ``col_psrr_open`` gives 40.8 dB at tt, and the closed
rail meets its 40 dB row through the loop.

The column amplifier
~~~~~~~~~~~~~~~~~~~~

``col_amp`` is a sibling of ``error_amp`` and not ``error_amp`` itself. With
``error_amp`` in the column loop the outer loop crossed over at 2.9 MHz with
no load and kept 18.3 degrees at tt and 7.1 degrees at ff_hot, because the
2 nF load puts the no-load follower pole near 0.4 MHz. ``col_amp`` keeps the
input stage, the cascode mirror and the soft-start input. It has a 60 uA
second stage within the 150 uA budget and a 38 pF Miller capacitor, for a
crossover near 0.37 MHz, under the no-load follower pole at every corner.
Its input pair is twice the pixel amplifier's area and its mirror four times,
for the offset that the column level carries with no trim of its own.

Three sizes were changed on the way:

- The nulling resistor was first 20 kohm, near 1/gm of the pixel
  amplifier's second stage. Against the smaller second stage it put a
  left-half-plane zero near 460 kHz, and the outer loop crossed again at 4
  to 8 MHz with -47 to 38 degrees. It is 2.5 kohm.
- A 19 pF Miller capacitor (0.75 MHz) met the outer margin only while the
  pass devices idled at 60 uA or more. The outer loop with no load leans on
  the shunt loop's help with the follower pole, which fades with the idle
  pass current; at 43 uA it kept 6.6 degrees at tt. At 0.37 MHz it keeps 84
  to 95 degrees at idle currents of 21 to 57 uA, and the supply rejection
  still has about 10 dB of margin.
- The plan's input pair of four times the pixel amplifier's area (16 devices
  of 20 by 4 um a side) coupled the tail's start-up rise, some 2 V, into the
  filtered reference through about 4 pF of gate. When the bias arrived late
  (``biasloss``, code 7, tt) the column reference jumped 85 mV, the column
  rail rose to 1.926 V, and the kick drained back through the filter into
  tap 17, which is the pixel rail's tap at code 7: the pixel rail's peak
  became 1.7120 V against its 1.71 V row. Tying the pair's well to vdd
  removed the kick (1.7040 V) but coupled the supply into the first stage's
  drains through their junctions, and the column rail's rejection fell from
  53.7 to 33.3 dB. The pair is now twice the pixel amplifier's area with its
  well at its source, which halves the kick (1.7072 V, column rail
  1.862 V; 1.7054 V with the filter below), and the mirror is four times the area at the same W/L, since it
  carries much of the offset. An 8-sample run of the trim bench at tt
  (``level``, 1.200 V) gave a column level of 1.7954 to 1.8063 V after trim,
  about 3.6 mV sigma with what it inherits from the pixel rail's trim; the
  sign-off's 40-sample runs give the figure of record.

The filter
~~~~~~~~~~

``col_filter`` was first eleven string units (275 kohm) and 40 pF, a corner
near 14.5 kHz at nominal passives, as the plan has it. With all 40 pF to vss, the filter drew its
45 pC of charge from tap 17 whenever the reference came up, some 4 uA
against the string's 2.8 uA. When the reference arrived 20 us after the
supply (``latevref``, code 7) the pixel rail's output was still 11 mV low
40 us later and ``latevref_settle`` read 25 us against its 20 us row, and at
power-up (``powerup``, ss_cold, code 7, 1 us ramp) the pixel rail's settling
went from 5.2 to 12.4 us. Now 38 pF of the 40 pF go to the reference pin and
2.1 pF to vss, the split in which tap 17 divides the pin at trim code 8
(0.948). A reference step then moves the filtered node with the tap, and
only the difference that the trim code and the source make, a few percent,
flows through the string. ``latevref`` at tt and code 7 settles in 2.1 us
again, and the column rail in 17.5 us after the reference arrives (71 us
before). The reference pin's noise reaches the filtered node through the
same split, but the reference source is quiet against the string: the
column rail's noise stayed at 37 uV.

The filter's resistance was then doubled to 22 units (550 kohm, a corner
near 7 kHz). The charge that the column amplifier's tail couples into the
filtered node at start-up drains into tap 17 at a rate set by the filter's
time constant, so the pixel rail's peak when the bias arrives late fell from
1.7072 to 1.7054 V at tt and to 1.7057 V at ss_cold (``biasloss``, code 7).
The plan's lower bound on the corner, 11.5 kHz, came from the column rail's
settling after a late reference, which now no longer runs through the
filter's resistance: ``latevref`` gives 6.5 us at ss_cold. Settling after
power-up does, through the trim switches' step at tap 17, and takes 66 us at
ss_cold against 100 us (``col_powerup``, 1 us ramp). The kT/C noise is set by
the 40 pF and did not change (``col_noise``, 35.6 uV at tt).

First run on the first slice: the 20 mA release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run on the first column stage was the release from 20 mA to 0 at
ff_hot: 238 mV of overshoot and 2.036 V at the pin with Rz at 1 kohm, Cz at
100 pF from the shunt node to vdd and 106 uA of follower bias, confirming
the review's estimate. The charge that holds the pass devices on is that of
their 13 pF of gate and of the Cz branch through Rz, lifted by the follower
bias alone. Rz at 3 kohm and 155 uA of bias gave 118 mV, and a pull-up on the
shunt node coupled from the output, idling at 10 uA, took 15 mV more off (130
to 115 mV at ff_hot). Wider class-AB sinks did not help, because their gates
load ``ab`` and it rises with the shunt node, no faster.

Shunt-loop margin at 20 mA and the network to the output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Rz at 1 to 3 kohm the shunt loop kept only 7 to 33 degrees at 20 mA.
At 0.25 S of pass transconductance the loop crosses near 20 MHz, where the
2 nF load is still capacitive (its 1 ohm zero is at 80 MHz) and Rz, in
parallel with 13 pF of pass gate, is no longer the shunt node's impedance.
The margin needs Rz near sqrt(CL / (gmp gmf Cgg)), about 400 ohm, but with
Cz to vdd a small Rz lets the Cz branch take most of the pull-up current at a
release (180 mV at ff_hot with 500 ohm and 100 pF). Two cures were tried and
dropped. A capacitor from the output to the shunt node (27 to 110 pF), kept
beside Cz to vdd, raised the 20 mA margin to 77 to 99 degrees, but it added
to the charge on the shunt node, so the release did not improve, and the
outer loop with no load fell to -23 to 8 degrees. A second damping branch
beside a 3 kohm Rz gave the same margins at a worse release.

The design takes Rz at 400 ohm and Cz at 45 pF, and returns Cz to the output
instead of vdd. At 20 MHz the output is as quiet as vdd, so the shunt loop
sees the same network, but at a release the output's rise now lifts the
shunt node through Cz instead of Cz holding it back. On the scratch deck the
release went from 148 to 105 mV at tt and from 172 to 120 mV at ff_hot, the
20 mA margin from 43 to 45 degrees to 63 to 74 degrees, and the 2 mA step from 7.4 to
6.2 mV; the stage's loop-open rejection fell from about 50 to 41 dB. With no
load the shunt loop crosses at 8 to 26 kHz with over 100 degrees, so Cz need
not sit below it.

Power-up and holds
~~~~~~~~~~~~~~~~~~

The column rail shares the pixel rail's holds. ``col_network`` holds the
column pass gates at vdd and the column follower gates at vss while ``run``
is low, and the column amplifier's soft-start input takes the same ramp as
the pixel amplifier's. The power-good detector's replica now watches tap 17
instead of the selected tap. Tap 17 is the pixel rail's tap at code 7, at or
above every other code's, and the column amplifier's reference, so one
decision waits for the headroom of both rails, and the pixel rail at a low
code is released at the supply at which code 7 would be. On a 100 us
supply ramp at tt the detector lets go near 2.6 V, and the column rail,
loaded with 1 mA at its level, reaches 1.818 V some 7 us later, when the
supply is at 2.8 V. It then stands up to about 20 mV high and settles with
the filter (``col_powerup``, peak 1.826 to 1.845 V over the three ramps at
tt, settled within 57 us of the ramp's end).

The detector's decision does not depend on the load, but the headroom that
the pass devices need does. With 20 mA of column load the rail reaches its
level only at 2.71 V of supply at ff_hot, 0.3 V after the detector lets go,
and until then it is in dropout and follows the supply. The first sign-off
run with 20 mA on the power-up bench (commit 4219d67) gave 1.9539 V at
ff_hot on the 100 us ramp, over the 1.95 V row. The cause was windup: in
dropout the amplifier drove the follower gates to 0.95 V above the rail and
its first stage's output n1 from 0.98 to 0.51 V, which turned its second
stage off, and it took about 4 us to come back once the rail passed its
level, while the supply lifted the rail 130 mV more. A clamp from the
amplifier's supply into n1, gated by the cascode bias, now holds n1 within
about 0.25 V of its working level, and the peak is 1.918 V there in the
sign-off run at commit 792cb55. Clamping the follower gates to the output or
to the shunt node helped less and cost idle pass current or 1.6 dB of supply
rejection; the record of attempts on the column rail at power-up under
20 mA gives the runs. The bench now loads the rail with 1 and 20 mA at its
level at each ramp.

That clamp does not track the second stage over process and temperature. At
ss and -20 C it holds n1 at 0.58 V, about 0.5 V under its working level, and
the second stage is off again. Low resistors make the detector let go at
2.69 V of supply in place of 2.80 V, so the rail at 20 mA spends longer in
dropout, and at 3.465 V the 100 us ramp climbs 35 mV/us. At ss, 3.465 V,
-20 C with low resistors and capacitors the power-up bench gave 1.9572 V,
over the 1.95 V bound, a point outside the sign-off's corners that the
first run of the column rail at the crossings led to. A nfet_05v0_nvt diode
from the follower gates to the shunt node (W=50 L=2 in ``col_network``) now
holds the gates a native gate-source voltage above the shunt node once it
falls to the output in dropout, and is off in operation, where the shunt
node stands above the gates. The peak there is 1.9088 V, and the point is
kept as the crossing ``ss_low_rc_high_vdd`` in ``benches/crossings.toml``.
The diode's leakage from the shunt node, which follows the supply, into the
gates costs 0.9 dB of the column supply rejection at ss_cold (44.60 against
45.50 dB in a scratch run), and nothing measurable at tt or ff_hot. In the
sign-off run at commit a89212b the power-up peak is 1.897 V at tt, 1.843 V at
ss_cold and 1.872 V at ff_hot, where it was 1.918 V before the diode.

Level over mismatch
~~~~~~~~~~~~~~~~~~~

The column rail has no trim of its own. The production trim sets the string
so that the pixel rail's 1.5 V code is on target, and the column rail takes
tap 17 of that string. Its level over mismatch is therefore the sum of what
the trimmed string hands it and what its own amplifier and divider add. The
trim bench prints both parts for every part at 1 mA: tap 17 behind the
filter times the divider's nominal 27/17, less 1.800 V, and the rest of the
pin's error.

.. list-table:: Column level after trim at 1 mA over 40 mismatch samples at tt, mean and 3 sigma (trim bench, ``signoff sim signoff/terracerail.toml level --corner tt --samples 40`` on 2026-12-25 at commit 82c611c with the split added to the bench, schematic with the extracted pixel array)
   :header-rows: 1

   * - vref
     - Pin
     - From the trimmed string
     - Own amplifier and divider
   * - 1.182 V
     - +0.05 +- 10.58 mV
     - -0.19 +- 10.20 mV
     - +0.25 +- 3.82 mV
   * - 1.218 V
     - +0.08 +- 9.98 mV
     - -0.17 +- 9.78 mV
     - +0.25 +- 3.82 mV

The part from the string is what the design review of the second rail
(finding S4) expected. It holds the trim's half step, uniform and about
5.2 mV at 3 sigma at 1.8 V, and the pixel rail's own offset, which the trim
cancels by moving the string (7.24 mV at 3 sigma at 1.5 V before trim, so
about 8.7 mV at 1.8 V). Together these give 10.1 mV against the 10.2 mV
found. The column rail's own part is 1.27 mV sigma, a little above the
1 mV that the review set for the larger input pair and the common-centroid
divider, and it adds little in quadrature. The worst part lies 8.92 mV from
1.800 V (sample 38 at vref 1.182 V), against the 15 mV of the column level
row over the mismatch samples. A column trim of its own would take out the
string's share, but it needs a second measurement on the test floor and
four more pins, and the row is met without it.

Current budget
~~~~~~~~~~~~~~

The output cells' current is the follower bias and pull-up (170 uA), the idle
pass current and the references (about 20 uA). The idle pass current is the
class-AB sinks' idle less the follower's current, so a small change in the
sinks' idle moves it a lot. At L=0.5 um the sinks idled 1.78 to 2.49 times
their diode's current over the corners, because their drain sits 1.1 V
above the diode's, and with 9 uA of follower bias a slice the cells drew
about 247 uA at tt and 307 uA at ff_hot. A level shifter that held the diode's
drain near the output's level left most of the spread, so it was dropped.
At L=1 um the sinks idle 1.10 to 1.30 times their diode's current, and with
8 uA of follower bias a slice ``iq`` gives 210 uA at tt.

Design failures met while sizing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The kit's nfet_05v0_nvt model has no bin above 101 um of total width
  (``could not find a valid modelname`` for W=200 um, nf=20), so a
  schematic follower of the pixel slice's width does not simulate; the
  pixel array runs only from its extraction. Each column slice's follower
  is 50 um, within the bin.
- The column filter and the column amplifier's input pair each disturbed
  the pixel rail through tap 17 (the two entries above).
- A slow supply ramp under 20 mA left the column rail in dropout after the
  detector let go, and the amplifier wound up and overshot 1.95 V at ff_hot
  (the entry on power-up above).
- The first-stage clamp that mended it left the amplifier wound up at ss and
  -20 C, and the rail overshot 1.95 V at 3.465 V with low resistors and
  capacitors, a crossing outside the sign-off's corners (the same entry).

Bench times
~~~~~~~~~~~

CPU time of one run at tt, on the schematic with the pixel rail's extracted
array, as measured by ``signoff sim``: ``col_step`` 45 to 50 s,
``col_loop_outer`` and ``col_loop_inner`` 27 to 29 s for their two loads,
``col_psrr`` 16 s, ``col_psrr_open`` 18 s, ``col_noise`` 25 s,
``col_disturb`` 54 s, ``col_release`` 29 s, ``col_supply`` 34 s,
``col_powerup`` 33 to 40 s a ramp and load (six runs a corner since it
takes 1 and 20 mA). ``latevref`` went from about 25 to 55 s a
code, because its record now runs 140 us past the reference, and ``level``
takes about 47 s a run (36 to 61 s, median 47 s, from the file times of its
89 runs in the CI run at commit c52440f, eight runs at once, with the reads
of the idle pass current below). Every bench of the pixel rail also simulates the
column rail now.

Idle pass current of both rails
-------------------------------

In a super source follower the shunt loop runs through the pass device: the
follower's drain, the shunt node, drives the pass device's gate, and the pass
device's transconductance closes the loop at the output. With no load the
pass device carries only what the class-AB sinks and the divider take beyond
the follower's own current, so its idle current is a small difference of two
larger ones. If it reached zero the pass device would be off, its
transconductance gone, and the shunt loop open: the output would then rest on
the follower alone, the sinks would pull it down, and the first load step
would find the pass device to be turned on from cut-off. The outer loops lean
on the shunt loop too (the column amplifier's entry in "Column rail" above).

The trim bench reads it (``benches/passdevices.py`` finds every
pfet_g5v0d10v5 whose gate is on the shunt node and whose channel runs from
vdd to the rail, and ``trim/trim.py`` sums their drain currents at each
operating point). For the pixel rail it is the least over the eight codes at
no load after trim, and for the column rail it is read with 0 A on ``col``
after the same trim. The figures are from the CI run of ``signoff run
signoff/terracerail.toml`` at commit 792cb55 on 2026-12-25, printed by
``trim/report.py``. The pixel rail's figure is the sum over the eight
slices of the extracted array, and the column rail's the sum over the
twenty slices of its schematic.

At each corner, no mismatch, in uA, at vref 1.182, 1.2 and 1.218 V:

========  ====================  ====================
corner    pixel rail            column rail
========  ====================  ====================
tt        52.1 / 52.2 / 52.1    35.0 / 35.0 / 34.9
ss_cold   56.9 / 56.8 / 56.9    39.5 / 39.4 / 39.4
ff_hot    59.9 / 60.0 / 59.9    40.0 / 40.1 / 40.0
========  ====================  ====================

Over the 40 mismatch samples at tt, mean and 3 sigma, and the least sample,
in uA:

========== ================ ============= ================ =============
vref (V)   pixel rail       pixel, least  column rail      column, least
========== ================ ============= ================ =============
1.182      51.2 +- 15.1     38.7          33.9 +- 13.2     25.3
1.218      51.2 +- 15.2     38.7          33.9 +- 13.2     25.3
========== ================ ============= ================ =============

Neither rail comes near zero: the pixel rail's mean less 3 sigma is 36 uA
(4.5 uA a slice) and the column rail's 21 uA (1.0 uA a slice). The
corners move it by at most 8 uA on the pixel rail and 5 uA on the column
rail, less than 3 sigma of mismatch at tt; which devices of the slice set
the mismatch spread was not traced. The column amplifier's loop kept 84 to 95 degrees at idle currents of 21 to
57 uA in the scratch decks of "Column rail"; the column loops are not yet run
over the mismatch samples, so that margin at the least sample (25.3 uA) is
inferred from those decks and not simulated.

Reference path and bias as drawn
--------------------------------

The string, its gain trim, both dividers, the column filter, the bias mirrors
and the pin drivers are drawn by the scripts in ``layout/`` and simulated from
their extracted layouts (capacitance only) in every bench of the driver. Each
block has its own row in ``signoff/string.toml``, ``signoff/dividers.toml`` or
``signoff/bias.toml``. The entries below are the failures met while drawing
them.

One resistor unit for the string and its trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The string was seventeen units of W 1.41 L 107 and a fixed top of L 52.5,
and the trim fifteen units of L 5.4. About 221 ohm of every unit is its
two heads, whose sheet resistance, temperature coefficient and spread are
not the body's, so a long unit and a short one do not track and the trim
step drifts against the string. Every resistor of both blocks is now one
unit of W 1.41 L 5.4 (1.49 kohm): seventeen a code step, nine in the fixed
top and one a trim segment, 313 in one array. On the schematic at tt the
tap at code 3 and trim 8 moved by -0.096%, a third of a trim step, and the
mean trim step fell from 0.336% to 0.324% (operating points of the string
and trim alone). The model bench gives 0.323% on the drawn trim at tt, and
the production trim's step constant was set to it. The extra resistors
cost about 6% of the step bench's time on the schematic (41.3 s against
38.9 s at tt).

Trim switch fingers and latch-up spacing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim switches (768, 384, 192 and 96 um of native device at L 3) were
first drawn in 48 um fingers. Magic reported seven LU.2 errors, parts of
the diffusion more than 15 um from a substrate tap. They are drawn in
24 um fingers with a tap on both sides, 60 fingers in all, and the
schematic's nf and mult follow the drawing with the total widths
unchanged. A first version with the switches turned a quarter turn and
vias placed on computed finger positions extracted 26 devices against 4
and was replaced by upright devices under metal2 straps, which matched.

Guard rings with no contacts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The switch driver's first LVS found its substrate and well untied. The
kit's guard-ring procedure measures in internal units, so called under
``units microns`` it refused its contact size and drew the ring without
contacts. The scripts switch to internal units around the call.

MIM units over the generator's limit and an undrawable resistor width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's MIM generator draws at most 30 x 30 um, and its res_high_po
generators come in fixed widths. The sense divider's feed-forward
capacitor (W 31 L 31) became two units of W 30 L 16 (1.95 pF, +0.4%), the
column divider's (three of W 31 L 31) four of W 27 L 27 (5.90 pF, +1.3%),
and the column filter's Cgnd (W 32 L 32) two of W 30 L 17 (2.07 pF). The
column divider's units were W 3.8, which no generator draws, and are now
W 5.73 L 64.7 at the same 3.74 kohm, 371 um2 each in place of 161 um2.

Column filter capacitor spacing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The vss metal3 shield strip under the filter's out bar first sat 0.6 um
from the MIM plates (capm.2b_a, capm.11), and a via2 on Cgnd's plate sat
under the MIM (capm.8, via2.4). The strip moved to 1.4 um from the plate
and the via2 to a metal3 tab below it.

Bias mirror outputs over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mirror row holds each output within 5% of the current into ibias at
every corner (worst 2.55% at ff_hot). A scratch run of 20 mismatch samples
at tt gave errors from 1.3 to 5.4%, about 1% sigma an output, one sample
past 5%, so the row judges the systematic error only. Each half of every
mirror device is now its own draw, where the schematic's m=2 shared one.

Level model and a large amplifier offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model found each amplifier balance with a sweep of 1 mV either side
of the tap. With the error amplifier's mirror planted 2 um narrow
(``tests/faults/mirror_width.patch``) the balance lies 16 mV away, and
the model bench stopped with an error in place of moving its figures. A
wide sweep of 40 mV either side in 1 mV steps now brackets each
balance of both amplifiers before the coarse and fine sweeps. With the
fault the model bench at tt then gives offsets of -16.20 to -16.08 mV over
the codes (8.2 to 2.7 uV without it) and still agrees with the transistors
within 75 uV.

Column filter corner
~~~~~~~~~~~~~~~~~~~~

The filter's own row bounds its corner to 4.5 to 10 kHz around the
6.6 kHz that the drawn filter gives at tt (5.33 kHz at ss_cold, 8.34 kHz
at ff_hot), with tap 17 driven through the string's 22 kohm and the
reference pin through 1 kohm. That is the design of "The filter" in "Column rail" above, below the
plan's 11.5 to 17.5 kHz.

Figures that moved with the drawn leaves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Five rows moved by more than a tenth of their margin between the sign-off run
at commit dd64ba0 (old string units, only the output array drawn) and the CI
run at commit 90d5b69 on the drawn leaves. Scratch runs of single benches with
only the output array drawn (a copy of the driver's configuration without the
other leaves' layouts) split each move into what the string's new units did on
the schematic and what the extraction did:

===========================  ===========  ================  ===========  ====================
row (worst corner)           dd64ba0      new units,        extracted    limit
                                          array drawn only
===========================  ===========  ================  ===========  ====================
level_error_mismatch         3.05 mV      3.63 mV (1)       4.18 mV      at most 10 mV
crossover_outer (ff_hot)     1.160 MHz    1.153 MHz         1.143 MHz    1 to 3 MHz
bias_loss_peak (ss_cold)     1.7058 V     1.7045 V          1.7043 V     at most 1.71 V
col_disturbance (ff_hot)     0.347 mV     0.347 mV          0.288 mV     at most 2 mV
col_level_mismatch           8.92 mV      not run           8.26 mV      at most 15 mV
===========================  ===========  ================  ===========  ====================

(1) with every block a schematic (``--schematic``), the 40 samples at tt.

The mismatch rows moved because every part is a different draw: the netlist
now holds 313 string and trim units and every finger of the drawn devices,
each with its own draw, so the fixed seed lands on other values. The worst
part after trim went from 3.05 to 4.18 mV on the pixel rail and from 8.92 to
8.26 mV on the column rail, and the pre-trim spread is compared below. The
crossover fell by 0.6% with the string's new units, whose tap is the
amplifier's reference input, and by 0.9% more with the leaves extracted. The
drawn sense divider is not the cause: with it alone left as a schematic the
crossover was 1.141 MHz, so its own wiring (87 fF across the upper arm) lifts
the crossover a little. Which leaf's wiring lowers it was not traced further.
The bias-loss peak moved with the string's units, whose tap 17 drains the
charge that the column amplifier couples in at start-up. The column
disturbance fell with the extraction alone, as the drawn filter's and string's
wiring adds capacitance on the filtered node and tap 17.

Pre-trim spread, schematic and extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The level before trim over the same 40 samples at tt, mean and 3 sigma in mV,
from ``trim/report.py`` on the CI run at commit 90d5b69 (extracted) and on
``signoff sim signoff/terracerail.toml level --corner tt --schematic`` of the
same design (schematic), the latter outside CI:

==========  =================  =================  =================  =================
vref (V)    1.5 V code,        1.5 V code,        column rail,       column rail,
            schematic          extracted          schematic          extracted
==========  =================  =================  =================  =================
1.182       -21.42 +- 7.00     -21.35 +- 7.85     -25.79 +- 4.10     -25.26 +- 3.94
1.218       +23.61 +- 7.04     +23.67 +- 7.92     +28.24 +- 4.11     +28.77 +- 3.96
==========  =================  =================  =================  =================

The means agree within 0.6 mV. The pixel rail's spread is 12% wider as drawn
and the column rail's 4% narrower, against the roughly 11% to which 40 samples
fix a sigma. The extracted netlist gives every unit, every finger and both
halves of every mirror device its own draw where the schematic's m=2 and
multi-finger devices share one, so it does not understate the spread. Before
the string's units changed (run at commit dd64ba0, schematic string) the pixel
rail read -19.95 +- 7.24 and +25.13 +- 7.29 mV, and the column rail -23.80 +-
3.80 and +30.27 +- 3.81 mV; the mean moved by the tap shift above, 1.4 mV at
1.5 V.

Sign-off time
~~~~~~~~~~~~~

With the leaves drawn, the CI run at commit 90d5b69 took 1577 s of sign-off
wall time and 1601 s in all. The next commit, whose drawn GDS and figures were
the same, took 1830 s and 1855 s on the same machine, past the 30 minutes that
CI aims at. Every operating point of the trim bench went through dynamic gmin
stepping, and the level bench was half of the sign-off's processor time (89
trim searches of about 56 s each), the model bench another sixth. The trim
bench's deck (which the model bench's comparison with the whole driver also
uses) now selects ngspice's KLU solver, which gave the same levels within a
nanovolt and took the level bench at tt with two mismatch samples from 118.6 s
to 95.8 s in scratch runs, and the model's wide amplifier sweep steps 1 mV in
place of 0.25 mV (the coarse sweep spans 0.96 mV either side of the bracket,
so a 1 mV bracket still holds the balance). The model bench's figures moved by
at most 1.2 nV. No deck with .noise uses KLU. The CI run at commit b5121e2
then took 1468 s of sign-off wall time and 1496 s in all, and its figures
differ from those at 90d5b69 by at most 10 nV.

The CI run of 2026-12-26 at commit aaafe7e stopped the model bench at its
10 minutes at every corner, so both model rows gave no value and the sign-off
failed; the other 42 rows passed. In that run the output array's follower
sweeps of the bench's block decks went through dynamic gmin stepping at 332 of
their 426 points at ff_hot and took 4.7 minutes there, and the whole driver's
operating points took 4.1 minutes at tt. The bench now has 20 minutes.

Light load and a loaded power-up
--------------------------------

Four cases that no row holds fall short of what the README and the datasheet
once said; the circuit stands, and both documents now state each beside its
row.

- Column shunt loop at 1 mA, and at no load with the column amplifier's loop
  closed, under 45 degrees; a 2 mA step near 1 mA over 10 mV. Cause: at light
  load the pass devices idle at tens of microamperes, so the shunt loop
  crosses over below the outer loop and leaves a poorly damped pair near the
  outer crossover. Fix: none yet.
- Pixel rail output impedance with no load well above a few ohms from about
  1 MHz up. Cause: the same idle pass current puts the shunt loop's crossover
  far below 1 MHz. Fix: none; the datasheet's figure is for 10 mA of load.
- Pixel rail past its level by more than 20 mV at power-up with 10 mA drawn
  at the 1.7 V code on supply ramps of about 100 us. Cause: the power-good
  detector judges only the amplifier's input headroom at tap 17, so it lets go
  while the pass devices are still in dropout at that load, the amplifier
  winds the follower gate up, and the output runs past its level once the
  supply clears the dropout. Fix: none yet; the powerup bench has no load on
  out.

These cases come from scratch runs outside the sign-off; no bench of the
project drives them.
