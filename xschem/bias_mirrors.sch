v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/draw.py from xschem/cells/bias_mirrors.cir} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} 240 -120 0 0 {name=p3 lab=ibias}
C {iopin.sym} 360 -120 0 0 {name=p4 lab=ibp_core}
C {iopin.sym} 480 -120 0 0 {name=p5 lab=ibp_amp}
C {iopin.sym} 600 -120 0 0 {name=p6 lab=ibn_core}
C {iopin.sym} 720 -120 0 0 {name=p7 lab=ibn_amp}
C {opin.sym} 840 -120 0 0 {name=p8 lab=bias_ok}
C {opin.sym} 960 -120 0 0 {name=p9 lab=bias_low}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN0 model=nfet_g5v0d10v5 W=5 L=4 nf=1 mult=2 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {10 uA reference diode, long for matching} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 0 0 0 {name=MN1 model=nfet_g5v0d10v5 W=5 L=4 nf=1 mult=2 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=ibp_core}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {10 uA sink for the core's follower bias} 380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=MN2 model=nfet_g5v0d10v5 W=5 L=4 nf=1 mult=2 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=ibp_amp}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {10 uA sink for the amplifier's pmos bias} 800 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 0 0 0 {name=MN3 model=nfet_g5v0d10v5 W=5 L=4 nf=1 mult=2 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {10 uA into the pmos diode below} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 0 0 0 {name=MP0 model=pfet_g5v0d10v5 W=10 L=4 nf=1 mult=2 spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l17 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1660 0 0 1 {name=l18 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1700 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {pmos reference diode} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=MP1 model=pfet_g5v0d10v5 W=10 L=4 nf=1 mult=2 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l21 sig_type=std_logic lab=ibn_core}
C {lab_pin.sym} 2080 0 0 1 {name=l22 sig_type=std_logic lab=pref}
C {lab_pin.sym} 2120 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {10 uA source for the core's sinks} 2060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 260 0 0 {name=MP2 model=pfet_g5v0d10v5 W=10 L=4 nf=1 mult=2 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l25 sig_type=std_logic lab=ibn_amp}
C {lab_pin.sym} -20 260 0 1 {name=l26 sig_type=std_logic lab=pref}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {10 uA source for the amplifier's nmos bias} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 260 0 0 {name=MP3 model=pfet_g5v0d10v5 W=10 L=4 nf=1 mult=2 spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l29 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 400 260 0 1 {name=l30 sig_type=std_logic lab=pref}
C {lab_pin.sym} 440 230 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 260 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {10 uA pull-up while the bias is present} 380 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 260 0 0 {name=MN4 model=nfet_g5v0d10v5 W=0.42 L=20 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l33 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 820 260 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 290 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 260 0 0 {name=l36 sig_type=std_logic lab=vss}
T {always on, about 2 uA, so bias_ok falls below a fifth of the bias} 800 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 260 0 0 {name=MP4 model=pfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l37 sig_type=std_logic lab=bias_low}
C {lab_pin.sym} 1240 260 0 1 {name=l38 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 1280 230 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 260 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {inverter, no state} 1220 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 260 0 0 {name=MN5 model=nfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l41 sig_type=std_logic lab=bias_low}
C {lab_pin.sym} 1660 260 0 1 {name=l42 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 1700 290 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 260 0 0 {name=l44 sig_type=std_logic lab=vss}
T {inverter, no state} 1640 310 0 0 0.2 0.2 {}
