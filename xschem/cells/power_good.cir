.iopin vdd vss
.ipin tap ibp bias_low
.opin run hold
.opin ramp

* replica of the amplifier's input stage at the selected tap
Mrt rs ibp vdd vdd pfet_g5v0d10v5 W=20 L=2 nf=4 mult=1 ; four fingers of the follower bias, 10 uA, the amplifier's tail half
Rrs1 rs rm vss res_high_po W=1.41 L=85.6 mult=1 ; 20 kohm, shorted while running, so the hold lets go 0.2 V of supply above where it comes back
Rrs2 rm rx vss res_high_po W=1.41 L=171 mult=1 ; 40 kohm, 0.4 V more headroom, which the pass device and follower need at the top code
Mhy rm hold rs vdd pfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 ; hysteresis switch, on while running
Mri rd tap rx rx pfet_g5v0d10v5 W=20 L=4 nf=1 mult=1 ; one finger of an input device at four times its density, so it asks for more headroom than the amplifier
Mrd rd rd vss vss nfet_g5v0d10v5 W=1.2 L=4 nf=1 mult=1 ; holds the replica's drain still, so the tap sees no swing from the supply
Mrm unready rd vss vss nfet_g5v0d10v5 W=1.2 L=16 nf=1 mult=1 ; a quarter of the replica, 2.5 uA with full headroom
Mru unready vss vdd vdd pfet_g5v0d10v5 W=0.42 L=20 nf=1 mult=1 ; always-on 1 uA pull-up, so the hold is the default
Mrk unready rd latch vss nfet_g5v0d10v5 W=1.2 L=16 nf=1 mult=1 ; a second quarter while running, so the decision snaps and does not chatter
Mrl latch run vss vss nfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 ; minimum switch

* run only with the bias and the headroom
Mn1 run bias_low vss vss nfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 ; minimum logic
Mn2 run unready vss vss nfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 ; minimum logic
Mp1 nor bias_low vdd vdd pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 ; minimum logic
Mp2 run unready nor vdd pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 ; minimum logic
Mni hold run vss vss nfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 ; minimum logic
Mpi hold run vdd vdd pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 ; minimum logic

* soft start, the amplifier's third input ramps at about 0.25 V/us after the hold
Mss ramp ibp vdd vdd pfet_g5v0d10v5 W=5 L=2 nf=1 mult=1 ; one finger of the follower bias, 2.5 uA
Css ramp vss cap_mim_m3_1 W=70 L=70 MF=1 ; 10 pF, about 0.25 V/us, so the tail rises slowly and the tap is kicked little
Msr ramp hold vss vss nfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 ; empties the ramp while held
