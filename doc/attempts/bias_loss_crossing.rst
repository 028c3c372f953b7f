Bias-loss peak at the ss_low_rc crossing
========================================

Row: the project's bias-loss peak, at most 1.71 V while the bias current is
absent, while it arrives and after. Missed at the ss_low_rc crossing (ss,
3.135 V, -20 C, low resistors and capacitors) and the 1.7 V code: 1.7180 V
in ``make crossings`` on 2026-12-24. Met at the sign-off's three corners
(1.7033 V at worst) and at the other three crossings (1.705 V at worst).

Each attempt below is a scratch run of the biasloss deck of that crossing
run, at ss_low_rc and the 1.7 V code, with the output array extracted, one
edit to the simulated netlist, and the amplifier's nodes probed. None of the
edits was kept.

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

Status
------

Open, with two attempts. What is left to try: a soft start that ramps the
amplifier's reference or its slew when the hold lets go, or a slower Miller
slew only while starting. The row stays in ``signoff/pending`` under
``bias_loss_crossing`` with the best figure, 1.7174 V (attempt 2, not kept)
and 1.7180 V as built.
