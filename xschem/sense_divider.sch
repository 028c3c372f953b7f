v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -480 0 1 {name=p1 lab=out}
C {iopin.sym} 1120 -330 0 0 {name=p2 lab=fb}
C {iopin.sym} 40 0 0 1 {name=p3 lab=vss}
B 4 180 -460 620 -40 {dash=5 fill=false}
T {divider} 195 -450 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 300 -400 0 0 {name=R1 model=res_high_po W=1.41 L=115 mult=1}
T {upper third, 27 kohm} 410 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -260 0 0 {name=R2 model=res_high_po W=1.41 L=115 mult=1}
T {lower two thirds, same
unit as the upper third} 410 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -120 0 0 {name=R3 model=res_high_po W=1.41 L=115 mult=1}
T {lower two thirds,
second unit} 410 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -190 0 0 {name=l1 sig_type=std_logic lab=mid}
B 4 660 -460 1080 -240 {dash=5 fill=false}
T {feed-forward} 675 -450 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -400 0 0 {name=C1 W=30 L=16 MF=2 spiceprefix=X}
T {1.9 pF in two units,
lead near the crossover} 950 -420 0 0 0.2 0.2 {}
N 40 -480 300 -480 {lab=out}
N 300 -480 300 -430 {lab=out}
N 300 -370 300 -330 {lab=fb}
N 300 -330 300 -290 {lab=fb}
N 300 -230 300 -190 {lab=mid}
N 300 -190 300 -150 {lab=mid}
N 300 -90 300 0 {lab=vss}
N 280 -400 220 -400 {lab=vss}
N 280 -260 220 -260 {lab=vss}
N 280 -120 220 -120 {lab=vss}
N 220 -400 220 -260 {lab=vss}
N 220 -260 220 -120 {lab=vss}
N 220 -120 220 0 {lab=vss}
N 40 0 220 0 {lab=vss}
N 220 0 300 0 {lab=vss}
N 300 -480 840 -480 {lab=out}
N 840 -480 840 -430 {lab=out}
N 840 -370 840 -330 {lab=fb}
N 300 -330 840 -330 {lab=fb}
N 840 -330 1120 -330 {lab=fb}
