.iopin vss
.ipin top
.opin tap tap17
.ipin c0 c0b c1 c1b c2 c2b

* string, seventeen steps of seventeen units from vss
X1 n1 vss vss string_segment
X2 n2 n1 vss string_segment
X3 n3 n2 vss string_segment
X4 n4 n3 vss string_segment
X5 n5 n4 vss string_segment
X6 n6 n5 vss string_segment
X7 n7 n6 vss string_segment
X8 n8 n7 vss string_segment
X9 n9 n8 vss string_segment
X10 n10 n9 vss string_segment
X11 n11 n10 vss string_segment
X12 n12 n11 vss string_segment
X13 n13 n12 vss string_segment
X14 n14 n13 vss string_segment
X15 n15 n14 vss string_segment
X16 n16 n15 vss string_segment
X17 tap17 n16 vss string_segment

* fixed top, nine units ; level near the middle of the trim range, between trims 7 and 8
R1 f1 tap17 vss res_high_po W=1.41 L=5.4 mult=1 ; the string's unit
R2 f2 f1 vss res_high_po W=1.41 L=5.4 mult=1
R3 f3 f2 vss res_high_po W=1.41 L=5.4 mult=1
R4 f4 f3 vss res_high_po W=1.41 L=5.4 mult=1
R5 f5 f4 vss res_high_po W=1.41 L=5.4 mult=1
R6 f6 f5 vss res_high_po W=1.41 L=5.4 mult=1
R7 f7 f6 vss res_high_po W=1.41 L=5.4 mult=1
R8 f8 f7 vss res_high_po W=1.41 L=5.4 mult=1
R9 top f8 vss res_high_po W=1.41 L=5.4 mult=1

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
