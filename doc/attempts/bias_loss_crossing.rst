Bias-loss peak at the ss_low_rc crossing
========================================

Row: the project's bias-loss peak, at most 1.71 V while the bias current is
absent, while it arrives and after. Missed at the ss_low_rc crossing (ss,
3.135 V, -20 C, low resistors and capacitors) and the 1.7 V code: 1.7180 V
in the first ``make crossings`` on 2026-12-24. Met at the sign-off's three
corners (1.7033 V at worst) and at the other three crossings (1.705 V at
worst). Mended by the third attempt.

Each attempt below is a scratch run of the biasloss deck of that crossing
run, at ss_low_rc and the 1.7 V code, with the output array extracted, one
edit to the simulated netlist, and the amplifier's nodes probed. The edits
of attempts 1 and 2 were not kept; that of attempt 3 went into the design.

Cause, from the probed baseline: when the hold lets go, the follower gate
slews at about 2 V/us and the sense node follows. The input pair's tail
moves up with it by about 1.1 V and couples into the tap through the gate
capacitance of the input devices. The tap sits 40 to 48 mV above its level
through the rise (1.173 to 1.182 V against 1.134 V), and the loop follows it
past the level. An earlier, larger kick (to 1.53 V) comes when the
amplifier's bias arrives, but it has settled before the hold lets go.

Attempt 1: delay the release
----------------------------

A MIM capacitor from ``bias_ok`` to vss, 1.8 pF and 5.5 pF, so that the hold
lets go about 1 us later, once the bias edge is complete and the first kick
on the tap has settled. Peak 1.7326 V (1.8 pF) and 1.7303 V (5.5 pF), worse:
the hold lets go 1.2 us later (5.5 pF) and the tap has settled by then, but
it rises to 1.196 V during the rise, more than in the baseline. Why it rises
more was not traced.

Attempt 2: input-pair wells at vdd
----------------------------------

The wells of both input devices tied to vdd instead of their sources, so
that the tail's motion does not reach the tap through the gate-to-well
capacitance. The kick when the bias arrives is gone (the tap stays within
9 mV), but the tap still rises to 1.166 V as the input device on the tap's
side turns on near the end of the rise. Peak 1.7174 V, 0.6 mV better. Not
kept: it costs body effect in the pair, and with it transconductance and
outer-loop crossover, which is 1.14 MHz at its lowest crossing.

Attempt 3: soft start on the amplifier's bias
---------------------------------------------

A 9 pF MIM capacitor from the amplifier's pmos bias node (the gate of its
tail and output current sources) to vdd. When the bias arrives the node must
first be pulled down by the mirror's current, so the amplifier's currents
ramp up over about a microsecond, and the hold has let go before they are
full. The output then rises while the amplifier's slew rate is still low.
Scratch runs of the biasloss deck at the four crossings and the three
sign-off corners, codes 0 and 7: the peak at the 1.7 V code equals the
settled level everywhere (1.7017 V at ss_low_rc, 1.7037 V at worst), and the
output settles 3.1 to 4.3 us after the bias arrives. The tap still kicks when
the amplifier's bias arrives, and at the 1.0 V code the output rises to 1.18
to 1.22 V before it settles, under the row's bound.

Kept. ``make crossings`` after the change, and ``signoff sim`` of the psrr,
noise, biasloss and function benches at the three sign-off corners, met
every row; the supply rejection and the noise moved by less than 0.1 dB and
1 uV.

Status
------

Met at every corner and crossing since attempt 3.
