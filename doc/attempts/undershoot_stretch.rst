Undershoot, stretch limit
=========================

Row: the specification's stretch undershoot, at most 40 mV on the 0 to
10 mA step at the load node, extracted array. It gates nothing. The floor is
described in the design notes; each attempt below changed one thing within
the current budgets and was run with ``signoff sim signoff/terracerail.toml
step`` on the schematic at the three corners, codes 0 and 7.

============================================= ================ ================ ================
Change                                         tt               ss_cold          ff_hot
============================================= ================ ================ ================
previous release, extracted array              56.0 mV          45.9 mV          69.1 mV
1: class-AB sink, Rz 1.2 kohm                  54.7, 53.7 mV    44.5, 44.1 mV    67.9, 66.2 mV
2: Rz 1.8 kohm, class-A sink 35 uA a slice     53.2, 51.9 mV    42.9, 42.3 mV    66.2, 64.2 mV
3: Rz 2.4 kohm                                 51.2, 50.0 mV    41.2, 40.7 mV    64.1, 62.1 mV
============================================= ================ ================ ================

Attempt 1 takes the sink's 20 uA of idle current away at the step, which
helps little. A larger Rz lets the follower's extra current pull the pass
gates down further within the edge, but at 2.4 kohm the shunt loop keeps
only 46.4 degrees at ff_hot and 10 mA. The design went on to carry the DC
sink current in the class-AB sinks, a 6 mm pass device and Rz at 2.4 kohm
(record of attempts on the release overshoot): 66.3 mV at ff_hot on the
extracted array.

The best figure is 62.1 mV (attempt 3, ff_hot, 1.7 V code, schematic),
against 40 mV.
Of the worst case, 20 mV is the drop across the 2 ohm wiring, which no
circuit in the macro can remove. The rest is the follower's extra
gate-source voltage at 85 C, which grows with the current that must pull
the pass gates down within the 20 ns edge. A shorter edge for that current
needs less capacitance on the shunt node or more follower bias, and both
are bounded as described in the record of the release overshoot.
