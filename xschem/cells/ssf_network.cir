.iopin vdd vss
.iopin vg xg
.ipin run hold

* shunt node network
Rz xg zx vss res_high_po W=5.73 L=39.0 mult=1 ; 2.4 kohm, more of the follower's bias moves the pass gates at a step or release; larger eats the shunt loop's margin at 10 mA
Cz zx vdd cap_mim_m3_1 W=30 L=30 MF=110 ; 200 pF, its zero with Rz below the no-load shunt crossover; larger slows the step recovery

* follower gate hold
Cvg vg vss cap_mim_m3_1 W=30 L=30 MF=12 ; 22 pF holds vg through a load step

* holds until power is good
Mh xg run vdd vdd pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 ; pass gates to vdd, small for little load on the shunt node
Mv vg hold vss vss nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 ; follower gates low, so the follower cannot lift the output
