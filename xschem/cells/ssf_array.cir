.iopin vdd vss
.ipin vg
.iopin out xd xg ibp ibn

* slices 1 to 4
X1 vdd vss vg out xd xg ibp ibn ssf_slice
X2 vdd vss vg out xd xg ibp ibn ssf_slice
X3 vdd vss vg out xd xg ibp ibn ssf_slice
X4 vdd vss vg out xd xg ibp ibn ssf_slice

* mirror references, placed between slices 4 and 5
Mbr ibp ibp vdd vdd pfet_g5v0d10v5 W=20 L=2 nf=4 mult=1 ; follower bias reference, 10 uA
Msr ibn ibn vss vss nfet_g5v0d10v5 W=4 L=2 nf=2 mult=1 ; sink reference, 10 uA

* slices 5 to 8
X5 vdd vss vg out xd xg ibp ibn ssf_slice
X6 vdd vss vg out xd xg ibp ibn ssf_slice
X7 vdd vss vg out xd xg ibp ibn ssf_slice
X8 vdd vss vg out xd xg ibp ibn ssf_slice

* dummies at both ends of each row, every terminal on its rail
Mdf1 vss vss vss vss nfet_05v0_nvt W=20 L=1 nf=2 mult=1 ; follower row end
Mdb1 vdd vdd vdd vdd pfet_g5v0d10v5 W=10 L=2 nf=2 mult=1 ; bias row end
Mdp1 vdd vdd vdd vdd pfet_g5v0d10v5 W=50 L=0.5 nf=2 mult=1 ; pass row end
Mds1 vss vss vss vss nfet_g5v0d10v5 W=4 L=2 nf=2 mult=1 ; sink row end
Mdf2 vss vss vss vss nfet_05v0_nvt W=20 L=1 nf=2 mult=1 ; follower row end
Mdb2 vdd vdd vdd vdd pfet_g5v0d10v5 W=10 L=2 nf=2 mult=1 ; bias row end
Mdp2 vdd vdd vdd vdd pfet_g5v0d10v5 W=50 L=0.5 nf=2 mult=1 ; pass row end
Mds2 vss vss vss vss nfet_g5v0d10v5 W=4 L=2 nf=2 mult=1 ; sink row end
