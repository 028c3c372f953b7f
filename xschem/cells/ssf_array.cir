.iopin vdd vss
.ipin vg
.iopin out xd xg ibp ibn

* slices 1 and 2
X1 vdd vss vg out xd xg ibp ibn ab ssf_slice
X2 vdd vss vg out xd xg ibp ibn ab ssf_slice

* first halves of the mirror references, placed between slices 2 and 3
Mbr1 ibp ibp vdd vdd pfet_g5v0d10v5 W=10 L=2 nf=2 mult=1 ; follower bias reference, half of 10 uA, the finger of Mb
Msr1 ibn ibn vss vss nfet_g5v0d10v5 W=2 L=2 nf=1 mult=1 ; sink reference, half of 10 uA, the finger of Ms

* class-AB sink bias, ab held at the diode's gate through a high resistance
Mkb kref ibp vdd vdd pfet_g5v0d10v5 W=60 L=2 nf=12 mult=1 ; twelve fingers of the follower bias, 30 uA
Mkr kref kref vss vss nfet_g5v0d10v5 W=40 L=1 nf=4 mult=1 ; the sink's own device, so each sink idles at 30 uA
Rk ab kref vss res_high_po W=0.35 L=60 mult=1 ; about 55 kohm, with 8 x 1 pF on ab about 0.45 us, so ab is back at its bias well before the next row

* slices 3 to 6
X3 vdd vss vg out xd xg ibp ibn ab ssf_slice
X4 vdd vss vg out xd xg ibp ibn ab ssf_slice
X5 vdd vss vg out xd xg ibp ibn ab ssf_slice
X6 vdd vss vg out xd xg ibp ibn ab ssf_slice

* second halves, between slices 6 and 7, so each reference is centred on the array
Mbr2 ibp ibp vdd vdd pfet_g5v0d10v5 W=10 L=2 nf=2 mult=1 ; follower bias reference, other half
Msr2 ibn ibn vss vss nfet_g5v0d10v5 W=2 L=2 nf=1 mult=1 ; sink reference, other half

* slices 7 and 8
X7 vdd vss vg out xd xg ibp ibn ab ssf_slice
X8 vdd vss vg out xd xg ibp ibn ab ssf_slice

* dummies at both ends of each row, every terminal on its rail
Mdf1 vss vss vss vss nfet_05v0_nvt W=20 L=1 nf=2 mult=1 ; follower row end
Mdb1 vdd vdd vdd vdd pfet_g5v0d10v5 W=10 L=2 nf=2 mult=1 ; bias row end
Mdp1 vdd vdd vdd vdd pfet_g5v0d10v5 W=50 L=0.5 nf=2 mult=1 ; pass row end
Mds1 vss vss vss vss nfet_g5v0d10v5 W=4 L=2 nf=2 mult=1 ; sink row end
Mdf2 vss vss vss vss nfet_05v0_nvt W=20 L=1 nf=2 mult=1 ; follower row end
Mdb2 vdd vdd vdd vdd pfet_g5v0d10v5 W=10 L=2 nf=2 mult=1 ; bias row end
Mdp2 vdd vdd vdd vdd pfet_g5v0d10v5 W=50 L=0.5 nf=2 mult=1 ; pass row end
Mds2 vss vss vss vss nfet_g5v0d10v5 W=4 L=2 nf=2 mult=1 ; sink row end
