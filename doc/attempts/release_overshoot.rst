Release overshoot at ff_hot
===========================

Row: the project's release overshoot, at most 40 mV above the final level
when the 10 mA load steps back to 0, at the 1.0 V and 1.7 V codes, on the
``step`` bench. Missed at ff_hot by the first three attempts, met by the
fourth. Each attempt below was run with ``signoff sim
signoff/terracerail.toml step`` on the schematic with estimated wire loads,
one change at a time; the figures at the extracted array are in the README's
results.

The starting point is the release with the class-A sinks alone, from the
sign-off run of the previous release (extracted array):

============ ============== ============== ==============
Corner        tt             ss_cold        ff_hot
============ ============== ============== ==============
Overshoot     45.3 mV        33.6 mV        63.6 mV
Settling      566 ns         298 ns         689 ns
============ ============== ============== ==============

Attempt 1: class-AB sink coupled from the shunt node
----------------------------------------------------

Each slice gained the sink Mk (W=40 L=0.5), its gate ``ab`` coupled from the
shunt node by 0.8 pF and held at a diode's gate through about 55 kohm, so
that each Mk idles at about 2.5 uA. Rz 1.2 kohm, class-A sink 40 uA a slice.
Figures at codes 0 and 7:

============ ================ ================ ================
Corner        tt               ss_cold          ff_hot
============ ================ ================ ================
Overshoot     38.7, 37.7 mV    27.9, 26.8 mV    55.0, 53.0 mV
Settling      99, 87 ns        73, 65 ns        421, 232 ns
============ ================ ================ ================

Settling is mended everywhere except at ff_hot, where the output dips after
the overshoot while the outer loop answers it. The overshoot falls by
7 to 9 mV only. By the time ``ab`` has risen 0.2 V, 20 to 30 ns after the
edge, the pass device is already nearly off and the excess charge has been
delivered.

Attempt 2: twice the sink's idle current
----------------------------------------

The sink's reference diode was halved, so each Mk idles at about 5 uA and
carries twice as much for the same coupled step. At ff_hot and the 1.0 V
code the overshoot fell from 55.0 to 51.5 mV and settling took 285 ns. The
``iq`` bench then gave 402 uA in the output cells at ff_hot and the 1.7 V
code, over the 400 uA budget, because at L=0.5 um the sinks carry more with
1.7 V across them than the diode does at 0.55 V. The change was not kept.

Attempt 3: faster turn-off of the pass device
---------------------------------------------

The pass device turns off only as fast as the follower's 260 uA of bias
lifts the shunt node, and part of that current is lost into the Rz and Cz
branch (about the node's rise over Rz). A larger Rz keeps more of it on the
pass gates. With the class-A sink at 35 uA a slice and Mk idling at
2.5 uA, at codes 0 and 7:

.. list-table::
   :header-rows: 1

   * - Rz
     - tt
     - ss_cold
     - ff_hot
     - pm_inner at 10 mA, worst
   * - 1.8 kohm
     - 32.0, 30.9 mV
     - 23.1, 22.8 mV
     - 44.1, 43.2 mV
     - 49.2 deg (ff_hot)
   * - 2.1 kohm
     -
     -
     - 42.2 mV (code 0)
     - 47.7 deg (ff_hot)
   * - 2.4 kohm
     - 28.6, 27.6 mV
     - 21.3, 21.0 mV
     - 39.9, 38.9 mV
     - 46.4 deg (ff_hot)

Settling stays between 49 and 102 ns at every corner. At 2.4 kohm the row is
met by 0.07 mV on the schematic with 1.4 degrees of the shunt loop's margin
left, and the extracted array adds capacitance on the shunt node, which
costs both. Rz went to 1.8 kohm for the next attempt.

Attempt 4: the sinks carry the DC current
-----------------------------------------

The class-AB sinks take over the class-A sinks' DC current: each Mk idles at
30 uA from a 30 uA reference, and one 5 uA finger of class-A sink is left.
With that much idle current the coupled step multiplies a larger current,
and the sinks take up the pass device's charge while it is still turning off.
At L=0.5 um the idle current rose with the output by about 0.55 times a
volt, which put the output cells at 398 to 517 uA over the codes at ff_hot,
so the sinks went to L=1 um (W=40 um), which holds them at 345 to 372 uA.
Worst of codes 0 and 7 at ff_hot, on the schematic:

========== ================ ================= ===========================
Rz          Overshoot        Undershoot        pm_inner at 10 mA, worst
========== ================ ================= ===========================
1.8 kohm    40.2 mV          67.6 mV           49.5 deg
1.95 kohm   38.8 mV          66.9 mV           48.6 deg
2.1 kohm    37.7 mV          66.3 mV           47.9 deg
========== ================ ================= ===========================

On the extracted array these figures rose by about 4 mV, since the drawn
array's own wiring on the shunt node is left out of the schematic runs: at
Rz 1.95 kohm the release overshot 43.0 mV and the undershoot was 70.9 mV at
ff_hot, both worse than before. Two more changes, run on the extracted
array at ff_hot, the worst of codes 0 and 7:

================================================= ============= ============== =====================
Change                                             Overshoot     Undershoot     pm_inner at 10 mA
================================================= ============= ============== =====================
Rz 1.95 kohm, pass device 8 mm                     43.0 mV       70.9 mV        47.6 deg
Rz 2.1 kohm, pass device 7 mm, gate hold 33 pF     40.1 mV       67.1 mV        48.4 deg
Rz 2.4 kohm, pass device 7 mm, gate hold 22 pF     38.6 mV       67.8 mV        47.2 deg
Rz 2.4 kohm, pass device 6 mm, gate hold 22 pF     37.2 mV       66.3 mV        48.7 deg
================================================= ============= ============== =====================

The smaller pass device has less gate on the shunt node, which both speeds
its turn-off and gives the shunt loop back the margin that the larger Rz
takes. It leaves the follower 0.21 V at ss_cold, the 1.7 V code and 10 mA,
and the array still sources 18.9 mA at ss_cold with the shunt node 0.15 V
above the top level. A larger gate-hold capacitor also helped, but it moved
the outer crossover at ff_hot and 10 mA down to 1.10 MHz, so it stayed at
22 pF. The last line is the design, and the row is met at every corner. At
the ff_high_rc crossing the shunt loop keeps 46.3 degrees.

What bounds it
--------------

The overshoot is the charge that the pass device delivers between the load's
edge and its turn-off. The shunt node must rise about 0.35 V, through about
10 pF of pass gate, driven by the follower's bias less what flows into Rz.
More bias current is bounded by the 400 uA output-cell budget, because every
microampere of follower bias must be sunk at the output too; a smaller pass
device is bounded by the follower's headroom at ss_cold (0.24 V at 10 mA);
a larger Rz by the shunt loop's margin. The class-AB sink cannot act before
the shunt node has risen, since the shunt node is its only signal, so its
effect grows with its idle current, which the budget bounds too.
