.iopin vdd vss
.ipin vg
.iopin out xd xg ibp ab
Mf xd vg out vss nfet_05v0_nvt W=50 L=2 nf=5 mult=1 ; 7.5 uA a slice; L=2 for the drain's supply rejection, the model's widest bin at 50 um a device
Mb xd ibp vdd vdd pfet_g5v0d10v5 W=15 L=2 nf=3 mult=1 ; three fingers of the reference, 7.5 uA, 150 uA over twenty slices
Mp out xg vdd vdd pfet_g5v0d10v5 W=1000 L=0.5 nf=40 mult=1 ; 1 mm a slice, 20 mm in all, carries 20.4 mA at ss_cold and 3.135 V with 0.14 V left for the follower
Mk out ab vss vss nfet_g5v0d10v5 W=100 L=0.5 nf=5 mult=1 ; class-AB sink, 9 uA idle and milliamperes with ab 0.2 V up
Cc xd ab cap_mim_m3_1 W=22 L=22 MF=1 ; 1 pF, about seven times the sink's gate, so ab follows the shunt node's rise
