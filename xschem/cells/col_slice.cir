.iopin vdd vss
.ipin vg
.iopin out xd xg ibp ab
Mf xd vg out vss nfet_05v0_nvt W=50 L=2 nf=5 mult=1 ; 8 uA a slice; L=2 keeps its output conductance, the path by which the supply reaches the output, low; 50 um stays within the model's widest bin
Mb xd ibp vdd vdd pfet_g5v0d10v5 W=16 L=2 nf=2 mult=1 ; 8 uA a slice, 160 uA in all, lifts the pass gates at a release; more does not fit the 250 uA budget
Mp out xg vdd vdd pfet_g5v0d10v5 W=1000 L=0.5 nf=40 mult=1 ; 1 mm a slice, 20 mm in all, carries 20.4 mA at ss_cold and 3.135 V with 0.15 V left for the follower
Mk out ab vss vss nfet_g5v0d10v5 W=200 L=1 nf=10 mult=1 ; class-AB sink, about 8.4 uA idle and milliamperes with ab 0.2 V up; at L=0.5 its idle rose 27% at ff_hot against its diode
Cc xd ab cap_mim_m3_1 W=31 L=31 MF=1 ; 1.9 pF, three times the sink's gate, so ab follows the shunt node's rise
