.iopin vdd vss
.iopin vg xg

* shunt node network
Rz xg zx vss res_high_po W=5.73 L=19.5 mult=1 ; 1.2 kohm, less follower current to move the shunt node
Cz zx vdd cap_mim_m3_1 W=30 L=30 MF=110 ; 200 pF

* follower gate hold
Cvg vg vss cap_mim_m3_1 W=30 L=30 MF=12 ; 22 pF holds vg through a load step
