.iopin vdd vss
.ipin ibias
.iopin ibp_core ibp_amp ibn_core ibn_amp
.opin bias_ok bias_low
* ibias reference
MN0 ibias ibias vss vss nfet_g5v0d10v5 W=5 L=4 nf=1 mult=2 ; 10 uA reference diode, long for matching
MN1 ibp_core ibias vss vss nfet_g5v0d10v5 W=5 L=4 nf=1 mult=2 ; 10 uA sink for the core's follower bias
MN2 ibp_amp ibias vss vss nfet_g5v0d10v5 W=5 L=4 nf=1 mult=2 ; 10 uA sink for the amplifier's pmos bias
MN3 pref ibias vss vss nfet_g5v0d10v5 W=5 L=4 nf=1 mult=2 ; 10 uA into the pmos diode below
* pmos side
MP0 pref pref vdd vdd pfet_g5v0d10v5 W=10 L=4 nf=1 mult=2 ; pmos reference diode
MP1 ibn_core pref vdd vdd pfet_g5v0d10v5 W=10 L=4 nf=1 mult=2 ; 10 uA source for the core's sinks
MP2 ibn_amp pref vdd vdd pfet_g5v0d10v5 W=10 L=4 nf=1 mult=2 ; 10 uA source for the amplifier's nmos bias
* bias detector
MP3 bias_ok pref vdd vdd pfet_g5v0d10v5 W=10 L=4 nf=1 mult=2 ; 10 uA pull-up while the bias is present
MN4 bias_ok vdd vss vss nfet_g5v0d10v5 W=0.42 L=20 nf=1 mult=1 ; always on, about 2 uA, so bias_ok falls below a fifth of the bias
MP4 bias_low bias_ok vdd vdd pfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 ; inverter, no state
MN5 bias_low bias_ok vss vss nfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 ; inverter, no state
