.iopin vdd vss
.ipin vg
.iopin out xd xg ibp ibn
Mf xd vg out vss nfet_05v0_nvt W=200 L=1 nf=20 mult=1 ; wide for gm near weak inversion, 27 uA
Mb xd ibp vdd vdd pfet_g5v0d10v5 W=65 L=2 nf=13 mult=1 ; 13/4 of the reference, 32 uA, pulls the shunt node down faster on a load step
Mp out xg vdd vdd pfet_g5v0d10v5 W=1000 L=0.5 nf=40 mult=1 ; 8 mm in all, 10.4 mA at ss_cold with 0.23 V left for the follower
Ms out ibn vss vss nfet_g5v0d10v5 W=18 L=2 nf=9 mult=1 ; 9/2 of the reference, 45 uA
