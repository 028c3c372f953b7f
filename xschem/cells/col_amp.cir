.iopin vdd vss
.ipin inp inn
.opin vg
.iopin ibp ibn
.ipin ss

* bias
MP0 ibp ibp vdd vdd pfet_g5v0d10v5 W=18 L=3 nf=1 mult=1 ; 10 uA reference diode
Cs ibp vdd cap_mim_m3_1 W=30 L=30 MF=5 ; holds the pmos gates to vdd for supply rejection
MN0 ibn ibn vss vss nfet_g5v0d10v5 W=1.2 L=4 nf=1 mult=1 ; cascode bias diode, low-voltage mirror

* input stage
MP1 tail ibp vdd vdd pfet_g5v0d10v5 W=18 L=3 nf=1 mult=2 ; 20 uA tail
MP2 da inn tail tail pfet_g5v0d10v5 W=20 L=4 nf=1 mult=8 ; twice the pixel amplifier's pair, for the offset that the column level inherits no trim for
MP3 n1 inp tail tail pfet_g5v0d10v5 W=20 L=4 nf=1 mult=8 ; matched to MP2
MP5 n1 ss tail tail pfet_g5v0d10v5 W=20 L=4 nf=1 mult=2 ; soft-start input, takes the tail while the ramp is below the reference
MN1 da ibn sa vss nfet_g5v0d10v5 W=4 L=1 nf=1 mult=1 ; cascode
MN2 n1 ibn sb vss nfet_g5v0d10v5 W=4 L=1 nf=1 mult=1 ; cascode
MN3 sa da vss vss nfet_g5v0d10v5 W=24 L=8 nf=1 mult=1 ; mirror, four times the pixel amplifier's area at the same W/L, for its share of the offset
MN4 sb da vss vss nfet_g5v0d10v5 W=24 L=8 nf=1 mult=1 ; mirror

* second stage and compensation
MP4 vg ibp vdd vdd pfet_g5v0d10v5 W=18 L=3 nf=1 mult=6 ; 60 uA load
MN5 vg n1 vss vss nfet_g5v0d10v5 W=6 L=2 nf=1 mult=6 ; common source
R1 nz n1 vss res_high_po W=1.41 L=10.75 mult=1 ; 2.5 kohm nulling resistor, near 1/gm of MN5; larger puts a zero under the crossover
C1 nz vg cap_mim_m3_1 W=31 L=31 MF=20 ; 38 pF Miller, crossover near 0.31 to 0.33 MHz, under the follower's no-load pole

* first-stage clamp against windup in dropout
Mq vdd ibn n1 vss nfet_g5v0d10v5 W=20 L=1 nf=1 mult=1 ; gate on the cascode bias, so it holds n1 near 0.75 V at ff_hot, 0.23 V under its working level, and a supply ramp that leaves the rail in dropout at 20 mA cannot turn the second stage off; at 85 C it conducts a little in operation, which moves the offset by about -0.3 mV and takes 11 dB off the gain
