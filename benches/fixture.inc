* reference behind 1 kohm, load behind 2 ohm
vreference vref_source 0 {vref}
rreference vref_source vref 1k
rwiring out load 2
cload load 0 1n
* column rail: 2 nF behind 1 ohm, with the column amplifiers' steady current
* a bench that brings the supply up from 0 loads it with rcol instead, as the column
* amplifiers draw from the rail in proportion to it and nothing from an unpowered rail
.param icol=1m rcol=1e12
rcolwiring col colload 1
ccolload colload 0 2n
icolumn colload 0 {icol}
rcolumn colload 0 {rcol}
