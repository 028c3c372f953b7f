v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/draw.py from xschem/cells/ssf_array.cir} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} 240 -120 0 0 {name=p3 lab=vg}
C {iopin.sym} 360 -120 0 0 {name=p4 lab=out}
C {iopin.sym} 480 -120 0 0 {name=p5 lab=xd}
C {iopin.sym} 600 -120 0 0 {name=p6 lab=xg}
C {iopin.sym} 720 -120 0 0 {name=p7 lab=ibp}
C {iopin.sym} 840 -120 0 0 {name=p8 lab=ibn}
C {ssf_slice.sym} 0 0 0 0 {name=X1}
C {lab_pin.sym} -60 -40 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 -20 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=vg}
C {lab_pin.sym} -60 20 0 0 {name=l4 sig_type=std_logic lab=out}
C {lab_pin.sym} -60 40 0 0 {name=l5 sig_type=std_logic lab=xd}
C {lab_pin.sym} -60 60 0 0 {name=l6 sig_type=std_logic lab=xg}
C {lab_pin.sym} -60 80 0 0 {name=l7 sig_type=std_logic lab=ibp}
C {lab_pin.sym} -60 100 0 0 {name=l8 sig_type=std_logic lab=ibn}
C {lab_pin.sym} -60 120 0 0 {name=l9 sig_type=std_logic lab=ab}
C {ssf_slice.sym} 420 0 0 0 {name=X2}
C {lab_pin.sym} 360 -40 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 -20 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l12 sig_type=std_logic lab=vg}
C {lab_pin.sym} 360 20 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 360 40 0 0 {name=l14 sig_type=std_logic lab=xd}
C {lab_pin.sym} 360 60 0 0 {name=l15 sig_type=std_logic lab=xg}
C {lab_pin.sym} 360 80 0 0 {name=l16 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 360 100 0 0 {name=l17 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 360 120 0 0 {name=l18 sig_type=std_logic lab=ab}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=Mbr1 model=pfet_g5v0d10v5 W=10 L=2 nf=2 mult=1 spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l19 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 860 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {follower bias reference, half of 10 uA, the finger of Mb} 800 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 0 0 0 {name=Msr1 model=nfet_g5v0d10v5 W=2 L=2 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l23 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1240 0 0 1 {name=l24 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1280 30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {sink reference, half of 10 uA, the finger of Ms} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 0 0 0 {name=Mkb model=pfet_g5v0d10v5 W=60 L=2 nf=12 mult=1 spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l27 sig_type=std_logic lab=kref}
C {lab_pin.sym} 1660 0 0 1 {name=l28 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {twelve fingers of the follower bias, 30 uA} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 0 0 0 {name=Mkr model=nfet_g5v0d10v5 W=40 L=1 nf=4 mult=1 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 sig_type=std_logic lab=kref}
C {lab_pin.sym} 2080 0 0 1 {name=l32 sig_type=std_logic lab=kref}
C {lab_pin.sym} 2120 30 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l34 sig_type=std_logic lab=vss}
T {the sink's own device, so each sink idles at 30 uA} 2060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=Rk model=res_high_po W=0.35 L=60 mult=1}
C {lab_pin.sym} 0 230 0 0 {name=l35 sig_type=std_logic lab=ab}
C {lab_pin.sym} 0 290 0 0 {name=l36 sig_type=std_logic lab=kref}
C {lab_pin.sym} -20 260 0 1 {name=l37 sig_type=std_logic lab=vss}
T {about 55 kohm, with 8 x 1 pF on ab about 0.45 us, so ab is back at its bias well before the next row} -40 310 0 0 0.2 0.2 {}
C {ssf_slice.sym} 420 260 0 0 {name=X3}
C {lab_pin.sym} 360 220 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 240 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 260 0 0 {name=l40 sig_type=std_logic lab=vg}
C {lab_pin.sym} 360 280 0 0 {name=l41 sig_type=std_logic lab=out}
C {lab_pin.sym} 360 300 0 0 {name=l42 sig_type=std_logic lab=xd}
C {lab_pin.sym} 360 320 0 0 {name=l43 sig_type=std_logic lab=xg}
C {lab_pin.sym} 360 340 0 0 {name=l44 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 360 360 0 0 {name=l45 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 360 380 0 0 {name=l46 sig_type=std_logic lab=ab}
C {ssf_slice.sym} 840 260 0 0 {name=X4}
C {lab_pin.sym} 780 220 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 240 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 260 0 0 {name=l49 sig_type=std_logic lab=vg}
C {lab_pin.sym} 780 280 0 0 {name=l50 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 300 0 0 {name=l51 sig_type=std_logic lab=xd}
C {lab_pin.sym} 780 320 0 0 {name=l52 sig_type=std_logic lab=xg}
C {lab_pin.sym} 780 340 0 0 {name=l53 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 780 360 0 0 {name=l54 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 780 380 0 0 {name=l55 sig_type=std_logic lab=ab}
C {ssf_slice.sym} 1260 260 0 0 {name=X5}
C {lab_pin.sym} 1200 220 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 240 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 260 0 0 {name=l58 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1200 280 0 0 {name=l59 sig_type=std_logic lab=out}
C {lab_pin.sym} 1200 300 0 0 {name=l60 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1200 320 0 0 {name=l61 sig_type=std_logic lab=xg}
C {lab_pin.sym} 1200 340 0 0 {name=l62 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1200 360 0 0 {name=l63 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1200 380 0 0 {name=l64 sig_type=std_logic lab=ab}
C {ssf_slice.sym} 1680 260 0 0 {name=X6}
C {lab_pin.sym} 1620 220 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 240 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 260 0 0 {name=l67 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1620 280 0 0 {name=l68 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 300 0 0 {name=l69 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1620 320 0 0 {name=l70 sig_type=std_logic lab=xg}
C {lab_pin.sym} 1620 340 0 0 {name=l71 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1620 360 0 0 {name=l72 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1620 380 0 0 {name=l73 sig_type=std_logic lab=ab}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 260 0 0 {name=Mbr2 model=pfet_g5v0d10v5 W=10 L=2 nf=2 mult=1 spiceprefix=X}
C {lab_pin.sym} 2120 290 0 0 {name=l74 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 2080 260 0 1 {name=l75 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 2120 230 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 260 0 0 {name=l77 sig_type=std_logic lab=vdd}
T {follower bias reference, other half} 2060 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 520 0 0 {name=Msr2 model=nfet_g5v0d10v5 W=2 L=2 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l78 sig_type=std_logic lab=ibn}
C {lab_pin.sym} -20 520 0 1 {name=l79 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 550 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l81 sig_type=std_logic lab=vss}
T {sink reference, other half} -40 570 0 0 0.2 0.2 {}
C {ssf_slice.sym} 420 520 0 0 {name=X7}
C {lab_pin.sym} 360 480 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 500 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 520 0 0 {name=l84 sig_type=std_logic lab=vg}
C {lab_pin.sym} 360 540 0 0 {name=l85 sig_type=std_logic lab=out}
C {lab_pin.sym} 360 560 0 0 {name=l86 sig_type=std_logic lab=xd}
C {lab_pin.sym} 360 580 0 0 {name=l87 sig_type=std_logic lab=xg}
C {lab_pin.sym} 360 600 0 0 {name=l88 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 360 620 0 0 {name=l89 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 360 640 0 0 {name=l90 sig_type=std_logic lab=ab}
C {ssf_slice.sym} 840 520 0 0 {name=X8}
C {lab_pin.sym} 780 480 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 500 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 520 0 0 {name=l93 sig_type=std_logic lab=vg}
C {lab_pin.sym} 780 540 0 0 {name=l94 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 560 0 0 {name=l95 sig_type=std_logic lab=xd}
C {lab_pin.sym} 780 580 0 0 {name=l96 sig_type=std_logic lab=xg}
C {lab_pin.sym} 780 600 0 0 {name=l97 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 780 620 0 0 {name=l98 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 780 640 0 0 {name=l99 sig_type=std_logic lab=ab}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1260 520 0 0 {name=Mdf1 model=nfet_05v0_nvt W=20 L=1 nf=2 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 520 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 550 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 520 0 0 {name=l103 sig_type=std_logic lab=vss}
T {follower row end} 1220 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 520 0 0 {name=Mdb1 model=pfet_g5v0d10v5 W=10 L=2 nf=2 mult=1 spiceprefix=X}
C {lab_pin.sym} 1700 550 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 520 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 490 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 520 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {bias row end} 1640 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 520 0 0 {name=Mdp1 model=pfet_g5v0d10v5 W=50 L=0.5 nf=2 mult=1 spiceprefix=X}
C {lab_pin.sym} 2120 550 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 520 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 490 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 520 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {pass row end} 2060 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 780 0 0 {name=Mds1 model=nfet_g5v0d10v5 W=4 L=2 nf=2 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 780 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 810 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l115 sig_type=std_logic lab=vss}
T {sink row end} -40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 420 780 0 0 {name=Mdf2 model=nfet_05v0_nvt W=20 L=1 nf=2 mult=1 spiceprefix=X}
C {lab_pin.sym} 440 750 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 780 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 810 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 780 0 0 {name=l119 sig_type=std_logic lab=vss}
T {follower row end} 380 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 780 0 0 {name=Mdb2 model=pfet_g5v0d10v5 W=10 L=2 nf=2 mult=1 spiceprefix=X}
C {lab_pin.sym} 860 810 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 780 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 750 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 780 0 0 {name=l123 sig_type=std_logic lab=vdd}
T {bias row end} 800 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 780 0 0 {name=Mdp2 model=pfet_g5v0d10v5 W=50 L=0.5 nf=2 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 810 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 780 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 750 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 780 0 0 {name=l127 sig_type=std_logic lab=vdd}
T {pass row end} 1220 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 780 0 0 {name=Mds2 model=nfet_g5v0d10v5 W=4 L=2 nf=2 mult=1 spiceprefix=X}
C {lab_pin.sym} 1700 750 0 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 780 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 810 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 780 0 0 {name=l131 sig_type=std_logic lab=vss}
T {sink row end} 1640 830 0 0 0.2 0.2 {}
