v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/draw.py from xschem/cells/power_good.cir} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} 240 -120 0 0 {name=p3 lab=tap}
C {ipin.sym} 360 -120 0 0 {name=p4 lab=ibp}
C {ipin.sym} 480 -120 0 0 {name=p5 lab=bias_low}
C {opin.sym} 600 -120 0 0 {name=p6 lab=run}
C {opin.sym} 720 -120 0 0 {name=p7 lab=hold}
C {opin.sym} 840 -120 0 0 {name=p8 lab=ramp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=Mrt model=pfet_g5v0d10v5 W=20 L=2 nf=4 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=rs}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {four fingers of the follower bias, 10 uA, the amplifier's tail half} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 0 0 0 {name=Rrs1 model=res_high_po W=1.41 L=85.6 mult=1}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=rs}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=rm}
C {lab_pin.sym} 400 0 0 1 {name=l7 sig_type=std_logic lab=vss}
T {20 kohm, shorted while running, so the hold lets go 0.2 V of supply above where it comes back} 380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=Rrs2 model=res_high_po W=1.41 L=171 mult=1}
C {lab_pin.sym} 840 -30 0 0 {name=l8 sig_type=std_logic lab=rm}
C {lab_pin.sym} 840 30 0 0 {name=l9 sig_type=std_logic lab=rx}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {40 kohm, 0.4 V more headroom, which the pass device and follower need at the top code} 800 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 0 0 0 {name=Mhy model=pfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l11 sig_type=std_logic lab=rm}
C {lab_pin.sym} 1240 0 0 1 {name=l12 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1280 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {hysteresis switch, on while running} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 0 0 0 {name=Mri model=pfet_g5v0d10v5 W=20 L=4 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l15 sig_type=std_logic lab=rd}
C {lab_pin.sym} 1660 0 0 1 {name=l16 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=rx}
C {lab_pin.sym} 1700 0 0 0 {name=l18 sig_type=std_logic lab=rx}
T {one finger of an input device at four times its density, so it asks for more headroom than the amplifier} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 0 0 0 {name=Mrd model=nfet_g5v0d10v5 W=1.2 L=4 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l19 sig_type=std_logic lab=rd}
C {lab_pin.sym} 2080 0 0 1 {name=l20 sig_type=std_logic lab=rd}
C {lab_pin.sym} 2120 30 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {holds the replica's drain still, so the tap sees no swing from the supply} 2060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 260 0 0 {name=Mrm model=nfet_g5v0d10v5 W=1.2 L=16 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l23 sig_type=std_logic lab=unready}
C {lab_pin.sym} -20 260 0 1 {name=l24 sig_type=std_logic lab=rd}
C {lab_pin.sym} 20 290 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l26 sig_type=std_logic lab=vss}
T {a quarter of the replica, 2.5 uA with full headroom} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 260 0 0 {name=Mru model=pfet_g5v0d10v5 W=0.42 L=20 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l27 sig_type=std_logic lab=unready}
C {lab_pin.sym} 400 260 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 230 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 260 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {always-on 1 uA pull-up, so the hold is the default} 380 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 260 0 0 {name=Mrk model=nfet_g5v0d10v5 W=1.2 L=16 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l31 sig_type=std_logic lab=unready}
C {lab_pin.sym} 820 260 0 1 {name=l32 sig_type=std_logic lab=rd}
C {lab_pin.sym} 860 290 0 0 {name=l33 sig_type=std_logic lab=latch}
C {lab_pin.sym} 860 260 0 0 {name=l34 sig_type=std_logic lab=vss}
T {a second quarter while running, so the decision snaps and does not chatter} 800 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 260 0 0 {name=Mrl model=nfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l35 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1240 260 0 1 {name=l36 sig_type=std_logic lab=run}
C {lab_pin.sym} 1280 290 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 260 0 0 {name=l38 sig_type=std_logic lab=vss}
T {minimum switch} 1220 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 260 0 0 {name=Mn1 model=nfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l39 sig_type=std_logic lab=run}
C {lab_pin.sym} 1660 260 0 1 {name=l40 sig_type=std_logic lab=bias_low}
C {lab_pin.sym} 1700 290 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 260 0 0 {name=l42 sig_type=std_logic lab=vss}
T {minimum logic} 1640 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 260 0 0 {name=Mn2 model=nfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l43 sig_type=std_logic lab=run}
C {lab_pin.sym} 2080 260 0 1 {name=l44 sig_type=std_logic lab=unready}
C {lab_pin.sym} 2120 290 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 260 0 0 {name=l46 sig_type=std_logic lab=vss}
T {minimum logic} 2060 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 520 0 0 {name=Mp1 model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l47 sig_type=std_logic lab=nor}
C {lab_pin.sym} -20 520 0 1 {name=l48 sig_type=std_logic lab=bias_low}
C {lab_pin.sym} 20 490 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {minimum logic} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 520 0 0 {name=Mp2 model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 440 550 0 0 {name=l51 sig_type=std_logic lab=run}
C {lab_pin.sym} 400 520 0 1 {name=l52 sig_type=std_logic lab=unready}
C {lab_pin.sym} 440 490 0 0 {name=l53 sig_type=std_logic lab=nor}
C {lab_pin.sym} 440 520 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {minimum logic} 380 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 520 0 0 {name=Mni model=nfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l55 sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 520 0 1 {name=l56 sig_type=std_logic lab=run}
C {lab_pin.sym} 860 550 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 520 0 0 {name=l58 sig_type=std_logic lab=vss}
T {minimum logic} 800 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 520 0 0 {name=Mpi model=pfet_g5v0d10v5 W=2 L=0.5 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 550 0 0 {name=l59 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1240 520 0 1 {name=l60 sig_type=std_logic lab=run}
C {lab_pin.sym} 1280 490 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 520 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {minimum logic} 1220 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 520 0 0 {name=Mss model=pfet_g5v0d10v5 W=5 L=2 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1700 550 0 0 {name=l63 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1660 520 0 1 {name=l64 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1700 490 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 520 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {one finger of the follower bias, 2.5 uA} 1640 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 520 0 0 {name=Css W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 490 0 0 {name=l67 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2100 550 0 0 {name=l68 sig_type=std_logic lab=vss}
T {10 pF, about 0.25 V/us, so the tail rises slowly and the tap is kicked little} 2060 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 780 0 0 {name=Msr model=nfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l69 sig_type=std_logic lab=ramp}
C {lab_pin.sym} -20 780 0 1 {name=l70 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 810 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l72 sig_type=std_logic lab=vss}
T {empties the ramp while held} -40 830 0 0 0.2 0.2 {}
