v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/draw.py from xschem/cells/col_network.cir} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=vss}
C {iopin.sym} 240 -120 0 0 {name=p3 lab=vg}
C {iopin.sym} 360 -120 0 0 {name=p4 lab=xg}
C {iopin.sym} 480 -120 0 0 {name=p5 lab=out}
C {ipin.sym} 600 -120 0 0 {name=p6 lab=run}
C {ipin.sym} 720 -120 0 0 {name=p7 lab=hold}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rz model=res_high_po W=5.73 L=6.5 mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=xg}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=zx}
C {lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {400 ohm, so the shunt node stays resistive at the 20 mA crossover near 20 MHz against 13 pF of pass gate} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=Cz W=30 L=30 MF=25 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l4 sig_type=std_logic lab=zx}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=out}
T {45 pF to the output, not to vdd, so a release lifts the shunt node through it; its zero near 9 MHz} 380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=Cvg W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l6 sig_type=std_logic lab=vg}
C {lab_pin.sym} 840 30 0 0 {name=l7 sig_type=std_logic lab=vss}
T {11 pF holds vg through a load step} 800 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 0 0 0 {name=Mh model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l8 sig_type=std_logic lab=xg}
C {lab_pin.sym} 1240 0 0 1 {name=l9 sig_type=std_logic lab=run}
C {lab_pin.sym} 1280 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {pass gates to vdd, small for little load on the shunt node} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 0 0 0 {name=Mv model=nfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l12 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1660 0 0 1 {name=l13 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1700 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {follower gates low, so the follower cannot lift the output} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 2100 0 0 0 {name=Md model=nfet_05v0_nvt W=50 L=2 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l16 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2080 0 0 1 {name=l17 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2120 30 0 0 {name=l18 sig_type=std_logic lab=xg}
C {lab_pin.sym} 2120 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {its gate on its lower terminal with the gates below the shunt node in operation, so it only leaks there; in dropout the shunt node falls to the output and this holds the gates a native gate-source voltage above it, so the amplifier leaves dropout in time on a fast 3.465 V ramp; that leak from the supply-following shunt node costs 0.9 dB of ss_cold's supply rejection, and twice as wide took 3 mV more off the peak for 0.8 dB more} 2060 50 0 0 0.2 0.2 {}
