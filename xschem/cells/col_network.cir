.iopin vdd vss
.iopin vg xg
.ipin run hold

* shunt node network
Rz xg zx vss res_high_po W=5.73 L=48.75 mult=1 ; 3 kohm, more of the bias current lifts the pass gates at a release
Cz zx vdd cap_mim_m3_1 W=30 L=30 MF=55 ; 100 pF, its zero with Rz below the no-load shunt crossover

* follower gate hold
Cvg vg vss cap_mim_m3_1 W=30 L=30 MF=6 ; 11 pF holds vg through a load step

* held off until the power-good detector lets go
Mh xg run vdd vdd pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 ; pass gates to vdd, small for little load on the shunt node
Mv vg hold vss vss nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 ; follower gates low, so the follower cannot lift the output
