.iopin vss vref top
.ipin t0 t1 t2 t3

* group of 1
R1 g0 vref vss res_high_po W=1.41 L=5.4 mult=1 ; trim segment, 0.33% of the string
M1 vref t0 g0 vss nfet_05v0_nvt W=768 L=3 nf=32 mult=1 ; on-resistance in proportion to the group keeps the steps equal

* group of 2
R2 s2 g0 vss res_high_po W=1.41 L=5.4 mult=1 ; trim segment, 0.33% of the string
R3 g1 s2 vss res_high_po W=1.41 L=5.4 mult=1 ; trim segment, 0.33% of the string
M3 g0 t1 g1 vss nfet_05v0_nvt W=384 L=3 nf=16 mult=1 ; on-resistance in proportion to the group keeps the steps equal

* group of 4
R4 s4 g1 vss res_high_po W=1.41 L=5.4 mult=1 ; trim segment, 0.33% of the string
R5 s5 s4 vss res_high_po W=1.41 L=5.4 mult=1 ; trim segment, 0.33% of the string
R6 s6 s5 vss res_high_po W=1.41 L=5.4 mult=1 ; trim segment, 0.33% of the string
R7 g2 s6 vss res_high_po W=1.41 L=5.4 mult=1 ; trim segment, 0.33% of the string
M5 g1 t2 g2 vss nfet_05v0_nvt W=192 L=3 nf=8 mult=1 ; on-resistance in proportion to the group keeps the steps equal

* group of 8
R8 s8 g2 vss res_high_po W=1.41 L=5.4 mult=1 ; trim segment, 0.33% of the string
R9 s9 s8 vss res_high_po W=1.41 L=5.4 mult=1 ; trim segment, 0.33% of the string
R10 s10 s9 vss res_high_po W=1.41 L=5.4 mult=1 ; trim segment, 0.33% of the string
R11 s11 s10 vss res_high_po W=1.41 L=5.4 mult=1 ; trim segment, 0.33% of the string
R12 s12 s11 vss res_high_po W=1.41 L=5.4 mult=1 ; trim segment, 0.33% of the string
R13 s13 s12 vss res_high_po W=1.41 L=5.4 mult=1 ; trim segment, 0.33% of the string
R14 s14 s13 vss res_high_po W=1.41 L=5.4 mult=1 ; trim segment, 0.33% of the string
R15 top s14 vss res_high_po W=1.41 L=5.4 mult=1 ; trim segment, 0.33% of the string
M7 g2 t3 top vss nfet_05v0_nvt W=96 L=3 nf=4 mult=1 ; on-resistance in proportion to the group keeps the steps equal
