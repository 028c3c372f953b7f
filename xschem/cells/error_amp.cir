.iopin vdd vss
.ipin inp inn
.opin vg
.iopin ibp ibn

* bias references
MP0 ibp ibp vdd vdd pfet_g5v0d10v5 W=18 L=3 nf=1 mult=1 ; 10 uA diode, unit of every pmos source
MN0 ibn ibn vss vss nfet_g5v0d10v5 W=1.2 L=4 nf=1 mult=1 ; weak diode, cascode gate near 1.7 V
Cs ibp vdd cap_mim_m3_1 W=30 L=30 MF=5 ; 9 pF, the amplifier's currents ramp up over about 1 us when the bias arrives, a soft start

* input pair
MP1 tail ibp vdd vdd pfet_g5v0d10v5 W=18 L=3 nf=1 mult=2 ; 20 uA tail
MP2 da inn tail tail pfet_g5v0d10v5 W=20 L=4 nf=1 mult=4 ; 110 uS against c1 for 2.3 MHz, 320 um2 a side for matching
MP3 n1 inp tail tail pfet_g5v0d10v5 W=20 L=4 nf=1 mult=4 ; matches mp2

* wide-swing cascode mirror
MN1 da ibn sa vss nfet_g5v0d10v5 W=4 L=1 nf=1 mult=1 ; cascode, diode side
MN2 n1 ibn sb vss nfet_g5v0d10v5 W=4 L=1 nf=1 mult=1 ; cascode, output side
MN3 sa da vss vss nfet_g5v0d10v5 W=12 L=4 nf=1 mult=1 ; long, gm well below the pair's to keep its offset share small
MN4 sb da vss vss nfet_g5v0d10v5 W=12 L=4 nf=1 mult=1 ; matches mn3

* output stage
MN5 vg n1 vss vss nfet_g5v0d10v5 W=6 L=2 nf=1 mult=10 ; same vgs as mn3 at 100 uA, no systematic offset
MP4 vg ibp vdd vdd pfet_g5v0d10v5 W=18 L=3 nf=1 mult=10 ; 100 uA, keeps 0.3 V at vg 2.6 V slow and cold

* compensation
R1 n1 nz vss res_high_po W=1.41 L=58 mult=1 ; 14 kohm, zero near 1.2 MHz, less windup on downward code changes
C1 nz vg cap_mim_m3_1 W=31 L=31 MF=5 ; 9.8 pF, crossover 1.2 to 2.5 MHz, bottom plate on the low-impedance side
