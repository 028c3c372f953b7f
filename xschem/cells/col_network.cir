.iopin vdd vss
.iopin vg xg out
.ipin run hold

* shunt node network
Rz xg zx vss res_high_po W=5.73 L=6.5 mult=1 ; 400 ohm, so the shunt node stays resistive at the 20 mA crossover near 20 MHz against 13 pF of pass gate
Cz zx out cap_mim_m3_1 W=30 L=30 MF=25 ; 45 pF to the output, not to vdd, so a release lifts the shunt node through it; its zero near 9 MHz

* follower gate hold
Cvg vg vss cap_mim_m3_1 W=30 L=30 MF=6 ; 11 pF holds vg through a load step

* held off until the power-good detector lets go
Mh xg run vdd vdd pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 ; pass gates to vdd, small for little load on the shunt node
Mv vg hold vss vss nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 ; follower gates low, so the follower cannot lift the output

* follower gate clamp in dropout
Md vg vg xg vss nfet_05v0_nvt W=50 L=2 nf=1 mult=1 ; its gate on its lower terminal with the gates below the shunt node in operation, so it only leaks there; in dropout the shunt node falls to the output and this holds the gates a native gate-source voltage above it, so the amplifier leaves dropout in time on a fast 3.465 V ramp; that leak from the supply-following shunt node costs 0.9 dB of ss_cold's supply rejection, and twice as wide took 3 mV more off the peak for 0.8 dB more
