Column rail at power-up under 20 mA
===================================

Row: the column pin during power-up, at most 1.95 V, with supply ramps of 1,
10 and 100 us and a column load of 1 or 20 mA at the level (1.8 kohm or
90 ohm, drawn in proportion to the rail as the column amplifiers draw it).
Missed at ff_hot with the 100 us ramp and 20 mA: 1.9539 V in the sign-off run
of ``.ci/run`` at commit 4219d67 on 2026-12-25, the first run that held the row
at 20 mA. Met at tt (1.8970 V) and ss_cold (1.8389 V) in that run, and at
every corner with 1 mA. Mended by the third attempt.

Each figure below is a scratch ``signoff sim`` of the col_powerup bench at
ff_hot, 100 us ramp and 90 ohm, on a copy of that commit with the bench
saving the column amplifier's nodes, and one edit to the cells. The edits of
attempts 1 and 2 were not kept; that of attempt 3 went into the design.

Cause, from the probed baseline: the power-good detector lets go when its
replica has headroom, near 2.40 V of supply at ff_hot, 2.60 V at tt and
2.80 V at ss_cold, whatever the load. At 20 mA the pass devices need about
0.9 V of source-gate voltage at ff_hot, so the column rail reaches 1.8 V
only once the supply is at 2.71 V. Until then it is in dropout and follows
the supply up at 35 mV/us. The amplifier has driven its output, the follower
gates, up to 2.8 V, about 0.95 V above the rail, and its first-stage output
n1 down from 0.98 to 0.51 V, which turns its second stage off. When the rail
passes its level, n1 has to rise 0.47 V and the follower gates fall 0.55 V,
and the first stage's current to do it grows only with the error, which
grows with the supply's slope. That takes about 4 us, over which the rail
climbs another 130 mV. With 1 mA the rail leaves dropout at 2.58 V, and the
soft start still holds it.

Attempt 1: clamp the follower gates to the output
-------------------------------------------------

A nfet_05v0_nvt diode from the follower gates to the column pin, which
conducts from the follower's own gate-source voltage up. At W=5 L=2 it
changed the peak to 1.9524 V. At W=50 L=2 it gave 1.9371 V and the outer
loop kept 82.3 degrees at ff_hot, but the diode's 8 uA flow into the output
at no load and take that much off the idle pass current. Not kept.

Attempt 2: clamp the follower gates to the shunt node
-----------------------------------------------------

The same diode from the follower gates to the shunt node, which sits at the
output in dropout and well below the gates in operation, so it idles at
almost nothing. At W=100 L=2 it gave 1.9409 V: the gates stayed 0.5 V above
the rail, but n1 fell further, to 0.18 V, and the recovery took as long. With
the clamp of attempt 3 beside it (W=4) the peak was 1.8794 V, but the
column rail's supply rejection at ss_cold fell from 45.50 to 43.90 dB, since
the shunt node follows the supply and the diode's small current carries it
into the gates. Not kept.

Attempt 3: clamp the amplifier's first stage
--------------------------------------------

A nfet_g5v0d10v5 from the amplifier's supply into n1, its gate on the
cascode bias, so that n1 cannot fall more than about 0.25 V under its
working level and the second stage stays on. At W=4 L=1 the peak was
1.9281 V, and at W=20 L=1 1.9177 V with n1 held at 0.749 V. Kept at W=20.
At ff_hot and 20 mA the other ramps gave 1.835 V (20 us), 1.8325 V (30 us),
1.8329 V (50 us), 1.880 V (70 us), 1.9174 V (85 us), 1.9028 V (130 us) and
1.8809 V (200 us): below about 50 us the soft start still holds the rail
when it leaves dropout. One bench at one corner each, with the clamp in
place: the column outer loop kept 85.66 degrees at ff_hot, the column
supply rejection 45.50 dB at ss_cold, the column noise 41.05 uV at ff_hot,
the column step 7.18 mV at ff_hot, the release peak 1.906 V at ff_hot, the
pixel rail's bias-loss peak 1.70575 V at ss_cold, and the column amplifier
draws 89.9 uA at ff_hot, as before. The sign-off run of ``.ci/run`` at
commit 792cb55 on 2026-12-25 then met every row at every corner, this one
with 1.9177 V at ff_hot (100 us, 20 mA), 1.8957 V at tt and 1.8434 V at
ss_cold.

At the crossings: ss at 3.465 V with low resistors and capacitors
-----------------------------------------------------------------

The first run of the column rail at the crossings (``signoff sim
benches/crossings.toml`` on 2026-12-25 at commit 82c611c, schematic with the
extracted pixel array) met the row at the four crossings, the highest
1.9399 V at ss_low_rc (ss, 3.135 V, -20 C, low R and C) with the 100 us ramp
and 20 mA. The same bench at ss, 3.465 V, -20 C, low R and C gave 1.9572 V,
over the 1.95 V bound. With high resistors and capacitors at the same
process, supply and temperature it gave 1.8311 V, and at ff_hot 1.9177 V.

Cause, from the probed run: with low resistors the detector lets go at
2.69 V of supply in place of 2.80 V, so the rail at 20 mA sits in dropout
from about 90 us. The clamp of attempt 3 holds n1 at 0.58 V at ss and -20 C,
about 0.5 V under its working level, since the clamp's gate-source voltage
does not track the second stage's, and the second stage is off. The rail
reaches its level at 95 us, the amplifier takes about 4 us to recover, and
on the 3.465 V ramp the supply climbs 35 mV/us through that time.

Each figure below is a scratch ``signoff sim`` at that point (the crossing
``ss_low_rc_high_vdd``), 100 us ramp, 90 ohm, on a copy of commit 82c611c with
one edit to ``col_network``.

Attempt 4: attempt 2 beside attempt 3
-------------------------------------

A nfet_05v0_nvt diode from the follower gates to the shunt node, as in
attempt 2, beside the first-stage clamp of attempt 3. The shunt node sits
below the gates only in dropout, where it falls to the output. At W=100 L=2
the peak was 1.9056 V, with the column supply rejection at ss_cold 43.77 dB
against 45.50 dB without it. At W=50 L=2 the peak was 1.9088 V, and the
supply rejection 44.60 dB. At tt and ff_hot the column step (7.19 mV), both
column loops (85.6 degrees at least for the outer loop), the supply rejection
(49.09 dB at tt), the noise (41.06 uV at ff_hot) and the release (1.906 V)
were as before with W=100, and ff_hot's power-up peak at 3.465 V fell to
1.866 V. Kept at W=50 L=2, since the diode's leakage from the shunt node into
the gates is what costs the supply rejection, and the row for it is 40 dB.
