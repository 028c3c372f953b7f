.iopin vss
.ipin a b
.opin y

* load
R1 y vss vss res_high_po W=1.41 L=10 mult=1 ; about 2 kohm

* pass switches ; native, both inputs below 1.2 V
M1 y a vss vss nfet_05v0_nvt W=1 L=4 nf=1 mult=1
M2 y b vss vss nfet_05v0_nvt W=1 L=4 nf=1 mult=1
