.iopin vdd vss
.ipin vg
.iopin out xd xg ibp ibn

* slices 1 to 5
X1 vdd vss vg out xd xg ibp ab col_slice
X2 vdd vss vg out xd xg ibp ab col_slice
X3 vdd vss vg out xd xg ibp ab col_slice
X4 vdd vss vg out xd xg ibp ab col_slice
X5 vdd vss vg out xd xg ibp ab col_slice

* first halves of the mirror references
Mbr1 ibp ibp vdd vdd pfet_g5v0d10v5 W=10 L=2 nf=2 mult=1 ; follower bias reference, half of 10 uA, two fingers of Mb
Msr1 ibn ibn vss vss nfet_g5v0d10v5 W=2 L=2 nf=1 mult=1 ; class-A sink reference, half of 10 uA

* slices 6 to 10
X6 vdd vss vg out xd xg ibp ab col_slice
X7 vdd vss vg out xd xg ibp ab col_slice
X8 vdd vss vg out xd xg ibp ab col_slice
X9 vdd vss vg out xd xg ibp ab col_slice
X10 vdd vss vg out xd xg ibp ab col_slice

* class-AB sink bias, ab held at the diode's gate through a high resistance
Mkb kref ibp vdd vdd pfet_g5v0d10v5 W=15 L=2 nf=3 mult=1 ; 7.5 uA; each sink idles near 8.4 uA, so the twenty pass devices idle at 35 to 40 uA in all over the corners
Mkr kref kref vss vss nfet_g5v0d10v5 W=200 L=1 nf=10 mult=1 ; the sink's own device
Rk ab kref vss res_high_po W=0.35 L=60 mult=1 ; about 55 kohm; with some 50 pF on ab about 2.7 us, long against a release and short against a row
Ms out ibn vss vss nfet_g5v0d10v5 W=2 L=2 nf=1 mult=1 ; class-A floor of 5 uA, one finger of the reference

* release pull-up on the shunt node, coupled from the output
Mnb nref ibp vdd vdd pfet_g5v0d10v5 W=2 L=2 nf=1 mult=1 ; 1 uA
Mnr nref nref vss vss nfet_g5v0d10v5 W=2 L=1 nf=1 mult=1 ; holds pn at the threshold of Mn
Rn pn nref vss res_high_po W=0.35 L=60 mult=1 ; about 55 kohm, with Cn about 0.2 us
Cn out pn cap_mim_m3_1 W=30 L=30 MF=2 ; 3.6 pF, passes a rise of out to pn almost whole
Mn pu pn vss vss nfet_g5v0d10v5 W=2 L=1 nf=1 mult=1 ; 1 uA idle, ten times that for each 100 mV that out jumps
Mud pu pu vdd vdd pfet_g5v0d10v5 W=5 L=0.5 nf=1 mult=1 ; mirror diode
Mu xd pu vdd vdd pfet_g5v0d10v5 W=50 L=0.5 nf=2 mult=1 ; ten times Mn, 10 uA idle into the shunt node

* slices 11 to 15
X11 vdd vss vg out xd xg ibp ab col_slice
X12 vdd vss vg out xd xg ibp ab col_slice
X13 vdd vss vg out xd xg ibp ab col_slice
X14 vdd vss vg out xd xg ibp ab col_slice
X15 vdd vss vg out xd xg ibp ab col_slice

* second halves
Mbr2 ibp ibp vdd vdd pfet_g5v0d10v5 W=10 L=2 nf=2 mult=1 ; follower bias reference, other half
Msr2 ibn ibn vss vss nfet_g5v0d10v5 W=2 L=2 nf=1 mult=1 ; class-A sink reference, other half

* slices 16 to 20
X16 vdd vss vg out xd xg ibp ab col_slice
X17 vdd vss vg out xd xg ibp ab col_slice
X18 vdd vss vg out xd xg ibp ab col_slice
X19 vdd vss vg out xd xg ibp ab col_slice
X20 vdd vss vg out xd xg ibp ab col_slice
