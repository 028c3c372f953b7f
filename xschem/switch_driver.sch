v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 0 0 1 {name=p2 lab=vss}
C {ipin.sym} 40 -190 0 0 {name=p3 lab=in}
C {opin.sym} 1320 -190 0 0 {name=p4 lab=out}
C {opin.sym} 680 -230 0 0 {name=p5 lab=outb}
B 4 120 -380 760 -20 {dash=5 fill=false}
T {first inverter} 135 -370 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 -120 0 0 {name=M1 model=nfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 spiceprefix=X}
T {minimum, input sees
one gate pair} 405 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -260 0 0 {name=M2 model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
T {twice the nmos
for mobility} 405 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -260 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -120 0 1 {name=l2 sig_type=std_logic lab=vss}
B 4 800 -380 1280 -20 {dash=5 fill=false}
T {second inverter} 815 -370 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 -120 0 0 {name=M3 model=nfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 spiceprefix=X}
T {same as the first stage} 1105 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 -260 0 0 {name=M4 model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
T {same as the first stage} 1105 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -260 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 -120 0 1 {name=l4 sig_type=std_logic lab=vss}
N 300 -290 300 -400 {lab=vdd}
N 300 -90 300 0 {lab=vss}
N 300 -260 340 -260 {lab=vdd}
N 300 -120 340 -120 {lab=vss}
N 260 -260 260 -190 {lab=in}
N 260 -190 260 -120 {lab=in}
N 300 -230 300 -190 {lab=outb}
N 300 -190 300 -150 {lab=outb}
N 40 -190 260 -190 {lab=in}
N 300 -190 640 -190 {lab=outb}
N 640 -190 640 -230 {lab=outb}
N 640 -230 680 -230 {lab=outb}
N 1000 -290 1000 -400 {lab=vdd}
N 1000 -90 1000 0 {lab=vss}
N 1000 -260 1040 -260 {lab=vdd}
N 1000 -120 1040 -120 {lab=vss}
N 960 -260 960 -190 {lab=outb}
N 960 -190 960 -120 {lab=outb}
N 1000 -230 1000 -190 {lab=out}
N 1000 -190 1000 -150 {lab=out}
N 640 -190 960 -190 {lab=outb}
N 1000 -190 1320 -190 {lab=out}
N 40 -400 300 -400 {lab=vdd}
N 300 -400 1000 -400 {lab=vdd}
N 40 0 300 0 {lab=vss}
N 300 0 1000 0 {lab=vss}
