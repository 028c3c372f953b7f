v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/draw.py from xschem/cells/col_array.cir} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} 240 -120 0 0 {name=p3 lab=vg}
C {iopin.sym} 360 -120 0 0 {name=p4 lab=out}
C {iopin.sym} 480 -120 0 0 {name=p5 lab=xd}
C {iopin.sym} 600 -120 0 0 {name=p6 lab=xg}
C {iopin.sym} 720 -120 0 0 {name=p7 lab=ibp}
C {iopin.sym} 840 -120 0 0 {name=p8 lab=ibn}
C {col_slice.sym} 0 0 0 0 {name=X1}
C {lab_pin.sym} -60 -40 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 -20 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=vg}
C {lab_pin.sym} -60 20 0 0 {name=l4 sig_type=std_logic lab=out}
C {lab_pin.sym} -60 40 0 0 {name=l5 sig_type=std_logic lab=xd}
C {lab_pin.sym} -60 60 0 0 {name=l6 sig_type=std_logic lab=xg}
C {lab_pin.sym} -60 80 0 0 {name=l7 sig_type=std_logic lab=ibp}
C {lab_pin.sym} -60 100 0 0 {name=l8 sig_type=std_logic lab=ab}
C {col_slice.sym} 420 0 0 0 {name=X2}
C {lab_pin.sym} 360 -40 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 -20 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l11 sig_type=std_logic lab=vg}
C {lab_pin.sym} 360 20 0 0 {name=l12 sig_type=std_logic lab=out}
C {lab_pin.sym} 360 40 0 0 {name=l13 sig_type=std_logic lab=xd}
C {lab_pin.sym} 360 60 0 0 {name=l14 sig_type=std_logic lab=xg}
C {lab_pin.sym} 360 80 0 0 {name=l15 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 360 100 0 0 {name=l16 sig_type=std_logic lab=ab}
C {col_slice.sym} 840 0 0 0 {name=X3}
C {lab_pin.sym} 780 -40 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -20 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l19 sig_type=std_logic lab=vg}
C {lab_pin.sym} 780 20 0 0 {name=l20 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 40 0 0 {name=l21 sig_type=std_logic lab=xd}
C {lab_pin.sym} 780 60 0 0 {name=l22 sig_type=std_logic lab=xg}
C {lab_pin.sym} 780 80 0 0 {name=l23 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 780 100 0 0 {name=l24 sig_type=std_logic lab=ab}
C {col_slice.sym} 1260 0 0 0 {name=X4}
C {lab_pin.sym} 1200 -40 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -20 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 0 0 0 {name=l27 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1200 20 0 0 {name=l28 sig_type=std_logic lab=out}
C {lab_pin.sym} 1200 40 0 0 {name=l29 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1200 60 0 0 {name=l30 sig_type=std_logic lab=xg}
C {lab_pin.sym} 1200 80 0 0 {name=l31 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1200 100 0 0 {name=l32 sig_type=std_logic lab=ab}
C {col_slice.sym} 1680 0 0 0 {name=X5}
C {lab_pin.sym} 1620 -40 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -20 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l35 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1620 20 0 0 {name=l36 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 40 0 0 {name=l37 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1620 60 0 0 {name=l38 sig_type=std_logic lab=xg}
C {lab_pin.sym} 1620 80 0 0 {name=l39 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1620 100 0 0 {name=l40 sig_type=std_logic lab=ab}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=Mbr1 model=pfet_g5v0d10v5 W=10 L=2 nf=2 mult=1 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l41 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 2080 0 0 1 {name=l42 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 2120 -30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {follower bias reference, half of 10 uA, two fingers of Mb} 2060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 260 0 0 {name=Msr1 model=nfet_g5v0d10v5 W=2 L=2 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l45 sig_type=std_logic lab=ibn}
C {lab_pin.sym} -20 260 0 1 {name=l46 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 290 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l48 sig_type=std_logic lab=vss}
T {class-A sink reference, half of 10 uA} -40 310 0 0 0.2 0.2 {}
C {col_slice.sym} 420 260 0 0 {name=X6}
C {lab_pin.sym} 360 220 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 240 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 260 0 0 {name=l51 sig_type=std_logic lab=vg}
C {lab_pin.sym} 360 280 0 0 {name=l52 sig_type=std_logic lab=out}
C {lab_pin.sym} 360 300 0 0 {name=l53 sig_type=std_logic lab=xd}
C {lab_pin.sym} 360 320 0 0 {name=l54 sig_type=std_logic lab=xg}
C {lab_pin.sym} 360 340 0 0 {name=l55 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 360 360 0 0 {name=l56 sig_type=std_logic lab=ab}
C {col_slice.sym} 840 260 0 0 {name=X7}
C {lab_pin.sym} 780 220 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 240 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 260 0 0 {name=l59 sig_type=std_logic lab=vg}
C {lab_pin.sym} 780 280 0 0 {name=l60 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 300 0 0 {name=l61 sig_type=std_logic lab=xd}
C {lab_pin.sym} 780 320 0 0 {name=l62 sig_type=std_logic lab=xg}
C {lab_pin.sym} 780 340 0 0 {name=l63 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 780 360 0 0 {name=l64 sig_type=std_logic lab=ab}
C {col_slice.sym} 1260 260 0 0 {name=X8}
C {lab_pin.sym} 1200 220 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 240 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 260 0 0 {name=l67 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1200 280 0 0 {name=l68 sig_type=std_logic lab=out}
C {lab_pin.sym} 1200 300 0 0 {name=l69 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1200 320 0 0 {name=l70 sig_type=std_logic lab=xg}
C {lab_pin.sym} 1200 340 0 0 {name=l71 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1200 360 0 0 {name=l72 sig_type=std_logic lab=ab}
C {col_slice.sym} 1680 260 0 0 {name=X9}
C {lab_pin.sym} 1620 220 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 240 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 260 0 0 {name=l75 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1620 280 0 0 {name=l76 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 300 0 0 {name=l77 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1620 320 0 0 {name=l78 sig_type=std_logic lab=xg}
C {lab_pin.sym} 1620 340 0 0 {name=l79 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1620 360 0 0 {name=l80 sig_type=std_logic lab=ab}
C {col_slice.sym} 2100 260 0 0 {name=X10}
C {lab_pin.sym} 2040 220 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 240 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 260 0 0 {name=l83 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2040 280 0 0 {name=l84 sig_type=std_logic lab=out}
C {lab_pin.sym} 2040 300 0 0 {name=l85 sig_type=std_logic lab=xd}
C {lab_pin.sym} 2040 320 0 0 {name=l86 sig_type=std_logic lab=xg}
C {lab_pin.sym} 2040 340 0 0 {name=l87 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 2040 360 0 0 {name=l88 sig_type=std_logic lab=ab}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 520 0 0 {name=Mkb model=pfet_g5v0d10v5 W=15 L=2 nf=3 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l89 sig_type=std_logic lab=kref}
C {lab_pin.sym} -20 520 0 1 {name=l90 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 490 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {7.5 uA; each sink idles near 8.4 uA, so the twenty pass devices idle at 35 to 40 uA in all over the corners} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 520 0 0 {name=Mkr model=nfet_g5v0d10v5 W=200 L=1 nf=10 mult=1 spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l93 sig_type=std_logic lab=kref}
C {lab_pin.sym} 400 520 0 1 {name=l94 sig_type=std_logic lab=kref}
C {lab_pin.sym} 440 550 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 520 0 0 {name=l96 sig_type=std_logic lab=vss}
T {the sink's own device} 380 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 520 0 0 {name=Rk model=res_high_po W=0.35 L=60 mult=1}
C {lab_pin.sym} 840 490 0 0 {name=l97 sig_type=std_logic lab=ab}
C {lab_pin.sym} 840 550 0 0 {name=l98 sig_type=std_logic lab=kref}
C {lab_pin.sym} 820 520 0 1 {name=l99 sig_type=std_logic lab=vss}
T {about 55 kohm; with some 50 pF on ab about 2.7 us, long against a release and short against a row} 800 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 520 0 0 {name=Ms model=nfet_g5v0d10v5 W=2 L=2 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l100 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 520 0 1 {name=l101 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1280 550 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 520 0 0 {name=l103 sig_type=std_logic lab=vss}
T {class-A floor of 5 uA, one finger of the reference} 1220 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 520 0 0 {name=Mnb model=pfet_g5v0d10v5 W=2 L=2 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1700 550 0 0 {name=l104 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1660 520 0 1 {name=l105 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1700 490 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 520 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {1 uA} 1640 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 520 0 0 {name=Mnr model=nfet_g5v0d10v5 W=2 L=1 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l108 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2080 520 0 1 {name=l109 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2120 550 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 520 0 0 {name=l111 sig_type=std_logic lab=vss}
T {holds pn at the threshold of Mn} 2060 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=Rn model=res_high_po W=0.35 L=60 mult=1}
C {lab_pin.sym} 0 750 0 0 {name=l112 sig_type=std_logic lab=pn}
C {lab_pin.sym} 0 810 0 0 {name=l113 sig_type=std_logic lab=nref}
C {lab_pin.sym} -20 780 0 1 {name=l114 sig_type=std_logic lab=vss}
T {about 55 kohm, with Cn about 0.2 us} -40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 780 0 0 {name=Cn W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l115 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 810 0 0 {name=l116 sig_type=std_logic lab=pn}
T {3.6 pF, passes a rise of out to pn almost whole} 380 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 780 0 0 {name=Mn model=nfet_g5v0d10v5 W=2 L=1 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 860 750 0 0 {name=l117 sig_type=std_logic lab=pu}
C {lab_pin.sym} 820 780 0 1 {name=l118 sig_type=std_logic lab=pn}
C {lab_pin.sym} 860 810 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 780 0 0 {name=l120 sig_type=std_logic lab=vss}
T {1 uA idle, ten times that for each 100 mV that out jumps} 800 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 780 0 0 {name=Mud model=pfet_g5v0d10v5 W=5 L=0.5 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 810 0 0 {name=l121 sig_type=std_logic lab=pu}
C {lab_pin.sym} 1240 780 0 1 {name=l122 sig_type=std_logic lab=pu}
C {lab_pin.sym} 1280 750 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 780 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {mirror diode} 1220 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 780 0 0 {name=Mu model=pfet_g5v0d10v5 W=50 L=0.5 nf=2 mult=1 spiceprefix=X}
C {lab_pin.sym} 1700 810 0 0 {name=l125 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1660 780 0 1 {name=l126 sig_type=std_logic lab=pu}
C {lab_pin.sym} 1700 750 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 780 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {ten times Mn, 10 uA idle into the shunt node} 1640 830 0 0 0.2 0.2 {}
C {col_slice.sym} 2100 780 0 0 {name=X11}
C {lab_pin.sym} 2040 740 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 760 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 780 0 0 {name=l131 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2040 800 0 0 {name=l132 sig_type=std_logic lab=out}
C {lab_pin.sym} 2040 820 0 0 {name=l133 sig_type=std_logic lab=xd}
C {lab_pin.sym} 2040 840 0 0 {name=l134 sig_type=std_logic lab=xg}
C {lab_pin.sym} 2040 860 0 0 {name=l135 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 2040 880 0 0 {name=l136 sig_type=std_logic lab=ab}
C {col_slice.sym} 0 1040 0 0 {name=X12}
C {lab_pin.sym} -60 1000 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 1020 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 1040 0 0 {name=l139 sig_type=std_logic lab=vg}
C {lab_pin.sym} -60 1060 0 0 {name=l140 sig_type=std_logic lab=out}
C {lab_pin.sym} -60 1080 0 0 {name=l141 sig_type=std_logic lab=xd}
C {lab_pin.sym} -60 1100 0 0 {name=l142 sig_type=std_logic lab=xg}
C {lab_pin.sym} -60 1120 0 0 {name=l143 sig_type=std_logic lab=ibp}
C {lab_pin.sym} -60 1140 0 0 {name=l144 sig_type=std_logic lab=ab}
C {col_slice.sym} 420 1040 0 0 {name=X13}
C {lab_pin.sym} 360 1000 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1020 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1040 0 0 {name=l147 sig_type=std_logic lab=vg}
C {lab_pin.sym} 360 1060 0 0 {name=l148 sig_type=std_logic lab=out}
C {lab_pin.sym} 360 1080 0 0 {name=l149 sig_type=std_logic lab=xd}
C {lab_pin.sym} 360 1100 0 0 {name=l150 sig_type=std_logic lab=xg}
C {lab_pin.sym} 360 1120 0 0 {name=l151 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 360 1140 0 0 {name=l152 sig_type=std_logic lab=ab}
C {col_slice.sym} 840 1040 0 0 {name=X14}
C {lab_pin.sym} 780 1000 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1020 0 0 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1040 0 0 {name=l155 sig_type=std_logic lab=vg}
C {lab_pin.sym} 780 1060 0 0 {name=l156 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 1080 0 0 {name=l157 sig_type=std_logic lab=xd}
C {lab_pin.sym} 780 1100 0 0 {name=l158 sig_type=std_logic lab=xg}
C {lab_pin.sym} 780 1120 0 0 {name=l159 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 780 1140 0 0 {name=l160 sig_type=std_logic lab=ab}
C {col_slice.sym} 1260 1040 0 0 {name=X15}
C {lab_pin.sym} 1200 1000 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1020 0 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 1040 0 0 {name=l163 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1200 1060 0 0 {name=l164 sig_type=std_logic lab=out}
C {lab_pin.sym} 1200 1080 0 0 {name=l165 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1200 1100 0 0 {name=l166 sig_type=std_logic lab=xg}
C {lab_pin.sym} 1200 1120 0 0 {name=l167 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1200 1140 0 0 {name=l168 sig_type=std_logic lab=ab}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 1040 0 0 {name=Mbr2 model=pfet_g5v0d10v5 W=10 L=2 nf=2 mult=1 spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 0 {name=l169 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1660 1040 0 1 {name=l170 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1700 1010 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1040 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {follower bias reference, other half} 1640 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 1040 0 0 {name=Msr2 model=nfet_g5v0d10v5 W=2 L=2 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 0 {name=l173 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 2080 1040 0 1 {name=l174 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 2120 1070 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1040 0 0 {name=l176 sig_type=std_logic lab=vss}
T {class-A sink reference, other half} 2060 1090 0 0 0.2 0.2 {}
C {col_slice.sym} 0 1300 0 0 {name=X16}
C {lab_pin.sym} -60 1260 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 1280 0 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 1300 0 0 {name=l179 sig_type=std_logic lab=vg}
C {lab_pin.sym} -60 1320 0 0 {name=l180 sig_type=std_logic lab=out}
C {lab_pin.sym} -60 1340 0 0 {name=l181 sig_type=std_logic lab=xd}
C {lab_pin.sym} -60 1360 0 0 {name=l182 sig_type=std_logic lab=xg}
C {lab_pin.sym} -60 1380 0 0 {name=l183 sig_type=std_logic lab=ibp}
C {lab_pin.sym} -60 1400 0 0 {name=l184 sig_type=std_logic lab=ab}
C {col_slice.sym} 420 1300 0 0 {name=X17}
C {lab_pin.sym} 360 1260 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1280 0 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1300 0 0 {name=l187 sig_type=std_logic lab=vg}
C {lab_pin.sym} 360 1320 0 0 {name=l188 sig_type=std_logic lab=out}
C {lab_pin.sym} 360 1340 0 0 {name=l189 sig_type=std_logic lab=xd}
C {lab_pin.sym} 360 1360 0 0 {name=l190 sig_type=std_logic lab=xg}
C {lab_pin.sym} 360 1380 0 0 {name=l191 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 360 1400 0 0 {name=l192 sig_type=std_logic lab=ab}
C {col_slice.sym} 840 1300 0 0 {name=X18}
C {lab_pin.sym} 780 1260 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1280 0 0 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1300 0 0 {name=l195 sig_type=std_logic lab=vg}
C {lab_pin.sym} 780 1320 0 0 {name=l196 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 1340 0 0 {name=l197 sig_type=std_logic lab=xd}
C {lab_pin.sym} 780 1360 0 0 {name=l198 sig_type=std_logic lab=xg}
C {lab_pin.sym} 780 1380 0 0 {name=l199 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 780 1400 0 0 {name=l200 sig_type=std_logic lab=ab}
C {col_slice.sym} 1260 1300 0 0 {name=X19}
C {lab_pin.sym} 1200 1260 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1280 0 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 1300 0 0 {name=l203 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1200 1320 0 0 {name=l204 sig_type=std_logic lab=out}
C {lab_pin.sym} 1200 1340 0 0 {name=l205 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1200 1360 0 0 {name=l206 sig_type=std_logic lab=xg}
C {lab_pin.sym} 1200 1380 0 0 {name=l207 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1200 1400 0 0 {name=l208 sig_type=std_logic lab=ab}
C {col_slice.sym} 1680 1300 0 0 {name=X20}
C {lab_pin.sym} 1620 1260 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1280 0 0 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1300 0 0 {name=l211 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1620 1320 0 0 {name=l212 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 1340 0 0 {name=l213 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1620 1360 0 0 {name=l214 sig_type=std_logic lab=xg}
C {lab_pin.sym} 1620 1380 0 0 {name=l215 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1620 1400 0 0 {name=l216 sig_type=std_logic lab=ab}
