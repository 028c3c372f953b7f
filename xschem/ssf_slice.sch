v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/draw.py from xschem/cells/ssf_slice.cir} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} 240 -120 0 0 {name=p3 lab=vg}
C {iopin.sym} 360 -120 0 0 {name=p4 lab=out}
C {iopin.sym} 480 -120 0 0 {name=p5 lab=xd}
C {iopin.sym} 600 -120 0 0 {name=p6 lab=xg}
C {iopin.sym} 720 -120 0 0 {name=p7 lab=ibp}
C {iopin.sym} 840 -120 0 0 {name=p8 lab=ibn}
C {iopin.sym} 960 -120 0 0 {name=p9 lab=ab}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 0 0 0 {name=Mf model=nfet_05v0_nvt W=200 L=1 nf=20 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=xd}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {wide for gm near weak inversion, 32.5 uA} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 0 0 0 {name=Mb model=pfet_g5v0d10v5 W=65 L=2 nf=13 mult=1 spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=xd}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {13/4 of the reference, 32.5 uA, pulls the shunt node down faster on a load step} 380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=Mp model=pfet_g5v0d10v5 W=750 L=0.5 nf=30 mult=1 spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=xg}
C {lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {6 mm in all, 10.4 mA at ss_cold with 0.21 V left for the follower; less gate on the shunt node speeds its turn-off at a release} 800 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 0 0 0 {name=Ms model=nfet_g5v0d10v5 W=2 L=2 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {one finger of the reference, 5 uA, a floor for the sink set by the long mirror alone} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 0 0 0 {name=Mk model=nfet_g5v0d10v5 W=40 L=1 nf=4 mult=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 1660 0 0 1 {name=l18 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1700 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {class-AB sink, 30 uA idle and milliamperes with ab 0.3 V up; L=1 keeps its idle within the budget from 1.0 to 1.7 V across it} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=Cc W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l21 sig_type=std_logic lab=xd}
C {lab_pin.sym} 2100 30 0 0 {name=l22 sig_type=std_logic lab=ab}
T {0.8 pF, about five times the sink's gate, so ab follows the shunt node's rise} 2060 50 0 0 0.2 0.2 {}
