* reference behind 1 kohm, load behind 2 ohm
vreference vref_source 0 {vref}
rreference vref_source vref 1k
rwiring out load 2
cload load 0 1n
* column rail: 2 nF behind 1 ohm, with the column amplifiers' steady current
.param icol=1m
rcolwiring col colload 1
ccolload colload 0 2n
icolumn colload 0 {icol}
