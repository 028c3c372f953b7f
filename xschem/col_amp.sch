v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/draw.py from xschem/cells/col_amp.cir} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} 240 -120 0 0 {name=p3 lab=inp}
C {ipin.sym} 360 -120 0 0 {name=p4 lab=inn}
C {opin.sym} 480 -120 0 0 {name=p5 lab=vg}
C {iopin.sym} 600 -120 0 0 {name=p6 lab=ibp}
C {iopin.sym} 720 -120 0 0 {name=p7 lab=ibn}
C {ipin.sym} 840 -120 0 0 {name=p8 lab=ss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP0 model=pfet_g5v0d10v5 W=18 L=3 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ibp}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {10 uA reference diode} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=Cs W=30 L=30 MF=5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {holds the pmos gates to vdd for supply rejection} 380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=MN0 model=nfet_g5v0d10v5 W=1.2 L=4 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l7 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {cascode bias diode, low-voltage mirror} 800 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 0 0 0 {name=MP1 model=pfet_g5v0d10v5 W=18 L=3 nf=1 mult=2 spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1240 0 0 1 {name=l12 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {20 uA tail} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 0 0 0 {name=MP2 model=pfet_g5v0d10v5 W=20 L=4 nf=1 mult=8 spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l15 sig_type=std_logic lab=da}
C {lab_pin.sym} 1660 0 0 1 {name=l16 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1700 0 0 0 {name=l18 sig_type=std_logic lab=tail}
T {twice the pixel amplifier's pair, for the offset that the column level inherits no trim for} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=MP3 model=pfet_g5v0d10v5 W=20 L=4 nf=1 mult=8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2080 0 0 1 {name=l20 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2120 0 0 0 {name=l22 sig_type=std_logic lab=tail}
T {matched to MP2} 2060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 260 0 0 {name=MP5 model=pfet_g5v0d10v5 W=20 L=4 nf=1 mult=2 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l23 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 260 0 1 {name=l24 sig_type=std_logic lab=ss}
C {lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 260 0 0 {name=l26 sig_type=std_logic lab=tail}
T {soft-start input, takes the tail while the ramp is below the reference} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 260 0 0 {name=MN1 model=nfet_g5v0d10v5 W=4 L=1 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l27 sig_type=std_logic lab=da}
C {lab_pin.sym} 400 260 0 1 {name=l28 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 440 290 0 0 {name=l29 sig_type=std_logic lab=sa}
C {lab_pin.sym} 440 260 0 0 {name=l30 sig_type=std_logic lab=vss}
T {cascode} 380 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 260 0 0 {name=MN2 model=nfet_g5v0d10v5 W=4 L=1 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l31 sig_type=std_logic lab=n1}
C {lab_pin.sym} 820 260 0 1 {name=l32 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 860 290 0 0 {name=l33 sig_type=std_logic lab=sb}
C {lab_pin.sym} 860 260 0 0 {name=l34 sig_type=std_logic lab=vss}
T {cascode} 800 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 260 0 0 {name=MN3 model=nfet_g5v0d10v5 W=24 L=8 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l35 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1240 260 0 1 {name=l36 sig_type=std_logic lab=da}
C {lab_pin.sym} 1280 290 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 260 0 0 {name=l38 sig_type=std_logic lab=vss}
T {mirror, four times the pixel amplifier's area at the same W/L, for its share of the offset} 1220 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 260 0 0 {name=MN4 model=nfet_g5v0d10v5 W=24 L=8 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l39 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1660 260 0 1 {name=l40 sig_type=std_logic lab=da}
C {lab_pin.sym} 1700 290 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 260 0 0 {name=l42 sig_type=std_logic lab=vss}
T {mirror} 1640 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 260 0 0 {name=MP4 model=pfet_g5v0d10v5 W=18 L=3 nf=1 mult=6 spiceprefix=X}
C {lab_pin.sym} 2120 290 0 0 {name=l43 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2080 260 0 1 {name=l44 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 2120 230 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 260 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {60 uA load} 2060 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 520 0 0 {name=MN5 model=nfet_g5v0d10v5 W=6 L=2 nf=1 mult=6 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l47 sig_type=std_logic lab=vg}
C {lab_pin.sym} -20 520 0 1 {name=l48 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 550 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l50 sig_type=std_logic lab=vss}
T {common source} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 520 0 0 {name=R1 model=res_high_po W=1.41 L=10.75 mult=1}
C {lab_pin.sym} 420 490 0 0 {name=l51 sig_type=std_logic lab=nz}
C {lab_pin.sym} 420 550 0 0 {name=l52 sig_type=std_logic lab=n1}
C {lab_pin.sym} 400 520 0 1 {name=l53 sig_type=std_logic lab=vss}
T {2.5 kohm nulling resistor, near 1/gm of MN5; larger puts a zero under the crossover} 380 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 520 0 0 {name=C1 W=31 L=31 MF=20 spiceprefix=X}
C {lab_pin.sym} 840 490 0 0 {name=l54 sig_type=std_logic lab=nz}
C {lab_pin.sym} 840 550 0 0 {name=l55 sig_type=std_logic lab=vg}
T {38 pF Miller, crossover near 0.31 to 0.33 MHz, under the follower's no-load pole} 800 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 520 0 0 {name=Mq model=nfet_g5v0d10v5 W=20 L=1 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 520 0 1 {name=l57 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1280 550 0 0 {name=l58 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1280 520 0 0 {name=l59 sig_type=std_logic lab=vss}
T {gate on the cascode bias, so it holds n1 near 0.75 V at ff_hot, 0.23 V under its working level, and a supply ramp that leaves the rail in dropout at 20 mA cannot turn the second stage off; at 85 C it conducts a little in operation, which moves the offset by about -0.3 mV and takes 11 dB off the gain} 1220 570 0 0 0.2 0.2 {}
