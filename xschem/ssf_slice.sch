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
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 0 0 0 {name=Mf model=nfet_05v0_nvt W=200 L=1 nf=20 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=xd}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {wide for gm near weak inversion, 27 uA} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 0 0 0 {name=Mb model=pfet_g5v0d10v5 W=65 L=2 nf=13 mult=1 spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=xd}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {13/4 of the reference, 32 uA, pulls the shunt node down faster on a load step} 380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=Mp model=pfet_g5v0d10v5 W=1000 L=0.5 nf=40 mult=1 spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=xg}
C {lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {8 mm in all, 10.4 mA at ss_cold with 0.23 V left for the follower} 800 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 0 0 0 {name=Ms model=nfet_g5v0d10v5 W=18 L=2 nf=9 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {9/2 of the reference, 45 uA} 1220 50 0 0 0.2 0.2 {}
