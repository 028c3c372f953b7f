v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/draw.py from xschem/cells/col_slice.cir} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} 240 -120 0 0 {name=p3 lab=vg}
C {iopin.sym} 360 -120 0 0 {name=p4 lab=out}
C {iopin.sym} 480 -120 0 0 {name=p5 lab=xd}
C {iopin.sym} 600 -120 0 0 {name=p6 lab=xg}
C {iopin.sym} 720 -120 0 0 {name=p7 lab=ibp}
C {iopin.sym} 840 -120 0 0 {name=p8 lab=ab}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 0 0 0 {name=Mf model=nfet_05v0_nvt W=50 L=2 nf=5 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=xd}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {8 uA a slice; L=2 keeps its output conductance, the path by which the supply reaches the output, low; 50 um stays within the model's widest bin} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 0 0 0 {name=Mb model=pfet_g5v0d10v5 W=16 L=2 nf=2 mult=1 spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=xd}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {8 uA a slice, 160 uA in all, lifts the pass gates at a release; more does not fit the 250 uA budget} 380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=Mp model=pfet_g5v0d10v5 W=1000 L=0.5 nf=40 mult=1 spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=xg}
C {lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {1 mm a slice, 20 mm in all, carries 20.4 mA at ss_cold and 3.135 V with 0.15 V left for the follower} 800 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 0 0 0 {name=Mk model=nfet_g5v0d10v5 W=200 L=1 nf=10 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {class-AB sink, about 8.4 uA idle and milliamperes with ab 0.2 V up; at L=0.5 its idle rose 27% at ff_hot against its diode} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 0 0 0 {name=Cc W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l17 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1680 30 0 0 {name=l18 sig_type=std_logic lab=ab}
T {1.9 pF, three times the sink's gate, so ab follows the shunt node's rise} 1640 50 0 0 0.2 0.2 {}
