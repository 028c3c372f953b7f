v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -640 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 0 0 1 {name=p2 lab=vss}
C {ipin.sym} 40 -190 0 0 {name=p3 lab=ibias}
C {iopin.sym} 610 -140 0 0 {name=p4 lab=ibp_core}
C {iopin.sym} 950 -140 0 0 {name=p5 lab=ibp_amp}
C {iopin.sym} 610 -470 0 0 {name=p6 lab=ibn_core}
C {iopin.sym} 950 -470 0 0 {name=p7 lab=ibn_amp}
C {iopin.sym} 2690 -140 0 0 {name=p8 lab=ibp_col}
C {iopin.sym} 3030 -140 0 0 {name=p9 lab=ibp_colamp}
C {iopin.sym} 2690 -470 0 0 {name=p10 lab=ibn_col}
C {iopin.sym} 3030 -470 0 0 {name=p11 lab=ibn_colamp}
C {opin.sym} 2400 -300 0 0 {name=p12 lab=bias_low}
B 4 100 -260 1480 -20 {dash=5 fill=false}
T {ibias mirror} 115 -250 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -90 0 0 {name=MN0 model=nfet_g5v0d10v5 W=5 L=4 nf=1 mult=2 spiceprefix=X}
T {10 uA reference diode,
long for matching} 325 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -90 0 1 {name=l1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 -90 0 0 {name=MN1 model=nfet_g5v0d10v5 W=5 L=4 nf=1 mult=2 spiceprefix=X}
T {10 uA sink for the core's
follower bias} 665 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -90 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 -90 0 0 {name=MN2 model=nfet_g5v0d10v5 W=5 L=4 nf=1 mult=2 spiceprefix=X}
T {10 uA sink for the
amplifier's pmos bias} 1005 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 -90 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 -90 0 0 {name=MN3 model=nfet_g5v0d10v5 W=5 L=4 nf=1 mult=2 spiceprefix=X}
T {10 uA into the pmos
reference diode} 1345 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -90 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 380 -190 0 0 {name=l5 sig_type=std_logic lab=ibias}
B 4 400 -620 1480 -380 {dash=5 fill=false}
T {pmos mirror} 415 -610 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 -520 0 0 {name=MP1 model=pfet_g5v0d10v5 W=10 L=4 nf=1 mult=2 spiceprefix=X}
T {10 uA source for
the core's sinks} 665 -540 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -520 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -520 0 0 {name=MP2 model=pfet_g5v0d10v5 W=10 L=4 nf=1 mult=2 spiceprefix=X}
T {10 uA source for the
amplifier's nmos bias} 1005 -540 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 -520 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1220 -520 0 0 {name=MP0 model=pfet_g5v0d10v5 W=10 L=4 nf=1 mult=2 spiceprefix=X}
T {pmos reference diode} 1345 -540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -520 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 700 -420 0 0 {name=l9 sig_type=std_logic lab=pref}
B 4 1500 -620 1940 -20 {dash=5 fill=false}
T {bias detector} 1515 -610 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 -520 0 0 {name=MP3 model=pfet_g5v0d10v5 W=10 L=4 nf=1 mult=2 spiceprefix=X}
T {10 uA pull-up while
the bias is present} 1785 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 -90 0 0 {name=MN4 model=nfet_g5v0d10v5 W=0.42 L=20 nf=1 mult=1 spiceprefix=X}
T {always on, about 2 uA,
so bias_ok falls below
a fifth of the bias} 1785 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 -520 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -90 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1610 -90 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1420 -360 0 0 {name=l13 sig_type=std_logic lab=pref}
B 4 1960 -620 2360 -20 {dash=5 fill=false}
T {inverter} 1975 -610 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 -380 0 0 {name=MP4 model=pfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 spiceprefix=X}
T {inverter, no state} 2205 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 -220 0 0 {name=MN5 model=nfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 spiceprefix=X}
T {inverter, no state} 2205 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 -380 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 -220 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1780 -300 0 0 {name=l16 sig_type=std_logic lab=bias_ok}
B 4 2500 -620 3300 -20 {dash=5 fill=false}
T {column rail biases} 2515 -610 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2620 -90 0 0 {name=MN6 model=nfet_g5v0d10v5 W=5 L=4 nf=1 mult=2 spiceprefix=X}
T {10 uA sink for the column output
stage's pmos diode} 2745 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 -90 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2960 -90 0 0 {name=MN7 model=nfet_g5v0d10v5 W=5 L=4 nf=1 mult=2 spiceprefix=X}
T {10 uA sink for the column
amplifier's pmos diode} 3085 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 -90 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2770 -190 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2620 -520 0 0 {name=MP5 model=pfet_g5v0d10v5 W=10 L=4 nf=1 mult=2 spiceprefix=X}
T {10 uA source for the column
output stage's nmos diode} 2745 -540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 -520 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2960 -520 0 0 {name=MP6 model=pfet_g5v0d10v5 W=10 L=4 nf=1 mult=2 spiceprefix=X}
T {10 uA source for the column
amplifier's nmos diode} 3085 -540 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 -520 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2770 -420 0 0 {name=l22 sig_type=std_logic lab=pref}
N 220 -60 220 0 {lab=vss}
N 180 -90 180 -190 {lab=ibias}
N 220 -90 260 -90 {lab=vss}
N 560 -60 560 0 {lab=vss}
N 520 -90 520 -190 {lab=ibias}
N 560 -90 600 -90 {lab=vss}
N 900 -60 900 0 {lab=vss}
N 860 -90 860 -190 {lab=ibias}
N 900 -90 940 -90 {lab=vss}
N 1240 -60 1240 0 {lab=vss}
N 1200 -90 1200 -190 {lab=ibias}
N 1240 -90 1280 -90 {lab=vss}
N 220 -120 220 -190 {lab=ibias}
N 560 -120 560 -140 {lab=ibp_core}
N 560 -140 610 -140 {lab=ibp_core}
N 900 -120 900 -140 {lab=ibp_amp}
N 900 -140 950 -140 {lab=ibp_amp}
N 40 -190 180 -190 {lab=ibias}
N 180 -190 220 -190 {lab=ibias}
N 220 -190 380 -190 {lab=ibias}
N 380 -190 520 -190 {lab=ibias}
N 520 -190 860 -190 {lab=ibias}
N 860 -190 1200 -190 {lab=ibias}
N 560 -550 560 -640 {lab=vdd}
N 560 -520 600 -520 {lab=vdd}
N 900 -550 900 -640 {lab=vdd}
N 900 -520 940 -520 {lab=vdd}
N 1240 -550 1240 -640 {lab=vdd}
N 1240 -520 1280 -520 {lab=vdd}
N 560 -490 560 -470 {lab=ibn_core}
N 560 -470 610 -470 {lab=ibn_core}
N 520 -520 520 -420 {lab=pref}
N 900 -490 900 -470 {lab=ibn_amp}
N 900 -470 950 -470 {lab=ibn_amp}
N 860 -520 860 -420 {lab=pref}
N 1200 -520 1200 -450 {lab=pref}
N 1200 -450 1200 -420 {lab=pref}
N 1240 -450 1200 -450 {lab=pref}
N 520 -420 700 -420 {lab=pref}
N 700 -420 860 -420 {lab=pref}
N 860 -420 1200 -420 {lab=pref}
N 1240 -490 1240 -450 {lab=pref}
N 1240 -450 1240 -360 {lab=pref}
N 1240 -360 1240 -120 {lab=pref}
N 1680 -550 1680 -640 {lab=vdd}
N 1680 -60 1680 0 {lab=vss}
N 1680 -520 1720 -520 {lab=vdd}
N 1680 -90 1720 -90 {lab=vss}
N 1640 -90 1610 -90 {lab=vdd}
N 1240 -360 1420 -360 {lab=pref}
N 1420 -360 1600 -360 {lab=pref}
N 1600 -360 1600 -520 {lab=pref}
N 1600 -520 1640 -520 {lab=pref}
N 1680 -490 1680 -300 {lab=bias_ok}
N 1680 -300 1680 -120 {lab=bias_ok}
N 1680 -300 1780 -300 {lab=bias_ok}
N 2100 -410 2100 -640 {lab=vdd}
N 2100 -190 2100 0 {lab=vss}
N 2100 -380 2140 -380 {lab=vdd}
N 2100 -220 2140 -220 {lab=vss}
N 1780 -300 2060 -300 {lab=bias_ok}
N 2060 -380 2060 -300 {lab=bias_ok}
N 2060 -300 2060 -220 {lab=bias_ok}
N 2100 -350 2100 -300 {lab=bias_low}
N 2100 -300 2100 -250 {lab=bias_low}
N 2100 -300 2400 -300 {lab=bias_low}
N 40 -640 560 -640 {lab=vdd}
N 560 -640 900 -640 {lab=vdd}
N 900 -640 1240 -640 {lab=vdd}
N 1240 -640 1680 -640 {lab=vdd}
N 1680 -640 2100 -640 {lab=vdd}
N 40 0 220 0 {lab=vss}
N 220 0 560 0 {lab=vss}
N 560 0 900 0 {lab=vss}
N 900 0 1240 0 {lab=vss}
N 1240 0 1680 0 {lab=vss}
N 1680 0 2100 0 {lab=vss}
N 2100 -640 2640 -640 {lab=vdd}
N 2640 -640 2980 -640 {lab=vdd}
N 2100 0 2640 0 {lab=vss}
N 2640 0 2980 0 {lab=vss}
N 2640 -60 2640 0 {lab=vss}
N 2640 -90 2680 -90 {lab=vss}
N 2600 -90 2600 -190 {lab=ibias}
N 2640 -120 2640 -140 {lab=ibp_col}
N 2640 -140 2690 -140 {lab=ibp_col}
N 2980 -60 2980 0 {lab=vss}
N 2980 -90 3020 -90 {lab=vss}
N 2940 -90 2940 -190 {lab=ibias}
N 2980 -120 2980 -140 {lab=ibp_colamp}
N 2980 -140 3030 -140 {lab=ibp_colamp}
N 2600 -190 2770 -190 {lab=ibias}
N 2770 -190 2940 -190 {lab=ibias}
N 2640 -550 2640 -640 {lab=vdd}
N 2640 -520 2680 -520 {lab=vdd}
N 2600 -520 2600 -420 {lab=pref}
N 2640 -490 2640 -470 {lab=ibn_col}
N 2640 -470 2690 -470 {lab=ibn_col}
N 2980 -550 2980 -640 {lab=vdd}
N 2980 -520 3020 -520 {lab=vdd}
N 2940 -520 2940 -420 {lab=pref}
N 2980 -490 2980 -470 {lab=ibn_colamp}
N 2980 -470 3030 -470 {lab=ibn_colamp}
N 2600 -420 2770 -420 {lab=pref}
N 2770 -420 2940 -420 {lab=pref}
