.iopin vdd vss
.ipin vg
.iopin out xd xg ibp ibn ab
Mf xd vg out vss nfet_05v0_nvt W=200 L=1 nf=20 mult=1 ; wide for gm near weak inversion, 32.5 uA
Mb xd ibp vdd vdd pfet_g5v0d10v5 W=65 L=2 nf=13 mult=1 ; 13/4 of the reference, 32.5 uA, pulls the shunt node down faster on a load step
Mp out xg vdd vdd pfet_g5v0d10v5 W=750 L=0.5 nf=30 mult=1 ; 6 mm in all, 10.4 mA at ss_cold with 0.21 V left for the follower; less gate on the shunt node speeds its turn-off at a release
Ms out ibn vss vss nfet_g5v0d10v5 W=2 L=2 nf=1 mult=1 ; one finger of the reference, 5 uA, a floor for the sink set by the long mirror alone
Mk out ab vss vss nfet_g5v0d10v5 W=40 L=1 nf=4 mult=1 ; class-AB sink, 30 uA idle and milliamperes with ab 0.3 V up; L=1 keeps its idle within the budget from 1.0 to 1.7 V across it
Cc xd ab cap_mim_m3_1 W=20 L=20 MF=1 ; 0.8 pF, about five times the sink's gate, so ab follows the shunt node's rise
