* reference behind 1 kohm, load behind 2 ohm
vreference vref_source 0 {vref}
rreference vref_source vref 1k
rwiring out load 2
cload load 0 1n
