.iopin vss
.ipin top
.opin tap tap17
.ipin c0 c0b c1 c1b c2 c2b

* string
R1 n1 vss vss res_high_po W=1.41 L=107 mult=1 ; string unit, 25 kohm
R2 n2 n1 vss res_high_po W=1.41 L=107 mult=1 ; string unit, 25 kohm
R3 n3 n2 vss res_high_po W=1.41 L=107 mult=1 ; string unit, 25 kohm
R4 n4 n3 vss res_high_po W=1.41 L=107 mult=1 ; string unit, 25 kohm
R5 n5 n4 vss res_high_po W=1.41 L=107 mult=1 ; string unit, 25 kohm
R6 n6 n5 vss res_high_po W=1.41 L=107 mult=1 ; string unit, 25 kohm
R7 n7 n6 vss res_high_po W=1.41 L=107 mult=1 ; string unit, 25 kohm
R8 n8 n7 vss res_high_po W=1.41 L=107 mult=1 ; string unit, 25 kohm
R9 n9 n8 vss res_high_po W=1.41 L=107 mult=1 ; string unit, 25 kohm
R10 n10 n9 vss res_high_po W=1.41 L=107 mult=1 ; string unit, 25 kohm
R11 n11 n10 vss res_high_po W=1.41 L=107 mult=1 ; string unit, 25 kohm
R12 n12 n11 vss res_high_po W=1.41 L=107 mult=1 ; string unit, 25 kohm
R13 n13 n12 vss res_high_po W=1.41 L=107 mult=1 ; string unit, 25 kohm
R14 n14 n13 vss res_high_po W=1.41 L=107 mult=1 ; string unit, 25 kohm
R15 n15 n14 vss res_high_po W=1.41 L=107 mult=1 ; string unit, 25 kohm
R16 n16 n15 vss res_high_po W=1.41 L=107 mult=1 ; string unit, 25 kohm
R17 tap17 n16 vss res_high_po W=1.41 L=107 mult=1 ; string unit, 25 kohm
R18 top tap17 vss res_high_po W=1.41 L=52.5 mult=1 ; fixed part of the top unit, level midway between trims 7 and 8

* tree switches ; native alone, every tap at or below 1.22 V; l=4 keeps its .noise channel noise positive
M1 pair0 c0b n10 vss nfet_05v0_nvt W=1 L=4 nf=1 mult=1
M3 pair0 c0 n11 vss nfet_05v0_nvt W=1 L=4 nf=1 mult=1
M5 pair1 c0b n12 vss nfet_05v0_nvt W=1 L=4 nf=1 mult=1
M7 pair1 c0 n13 vss nfet_05v0_nvt W=1 L=4 nf=1 mult=1
M9 pair2 c0b n14 vss nfet_05v0_nvt W=1 L=4 nf=1 mult=1
M11 pair2 c0 n15 vss nfet_05v0_nvt W=1 L=4 nf=1 mult=1
M13 pair3 c0b n16 vss nfet_05v0_nvt W=1 L=4 nf=1 mult=1
M15 pair3 c0 tap17 vss nfet_05v0_nvt W=1 L=4 nf=1 mult=1

M17 half0 c1b pair0 vss nfet_05v0_nvt W=1 L=4 nf=1 mult=1
M19 half0 c1 pair1 vss nfet_05v0_nvt W=1 L=4 nf=1 mult=1
M21 half1 c1b pair2 vss nfet_05v0_nvt W=1 L=4 nf=1 mult=1
M23 half1 c1 pair3 vss nfet_05v0_nvt W=1 L=4 nf=1 mult=1

M25 tap c2b half0 vss nfet_05v0_nvt W=1 L=4 nf=1 mult=1
M27 tap c2 half1 vss nfet_05v0_nvt W=1 L=4 nf=1 mult=1
