v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/draw.py from xschem/cells/string_dac.cir} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=vss}
C {ipin.sym} 120 -120 0 0 {name=p2 lab=top}
C {opin.sym} 240 -120 0 0 {name=p3 lab=tap}
C {opin.sym} 360 -120 0 0 {name=p4 lab=tap17}
C {ipin.sym} 480 -120 0 0 {name=p5 lab=c0}
C {ipin.sym} 600 -120 0 0 {name=p6 lab=c0b}
C {ipin.sym} 720 -120 0 0 {name=p7 lab=c1}
C {ipin.sym} 840 -120 0 0 {name=p8 lab=c1b}
C {ipin.sym} 960 -120 0 0 {name=p9 lab=c2}
C {ipin.sym} 1080 -120 0 0 {name=p10 lab=c2b}
C {string_segment.sym} 0 0 0 0 {name=X1}
C {lab_pin.sym} -60 -40 0 0 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} -60 -20 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {string_segment.sym} 420 0 0 0 {name=X2}
C {lab_pin.sym} 360 -40 0 0 {name=l4 sig_type=std_logic lab=n2}
C {lab_pin.sym} 360 -20 0 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {string_segment.sym} 840 0 0 0 {name=X3}
C {lab_pin.sym} 780 -40 0 0 {name=l7 sig_type=std_logic lab=n3}
C {lab_pin.sym} 780 -20 0 0 {name=l8 sig_type=std_logic lab=n2}
C {lab_pin.sym} 780 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {string_segment.sym} 1260 0 0 0 {name=X4}
C {lab_pin.sym} 1200 -40 0 0 {name=l10 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1200 -20 0 0 {name=l11 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1200 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {string_segment.sym} 1680 0 0 0 {name=X5}
C {lab_pin.sym} 1620 -40 0 0 {name=l13 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1620 -20 0 0 {name=l14 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1620 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {string_segment.sym} 2100 0 0 0 {name=X6}
C {lab_pin.sym} 2040 -40 0 0 {name=l16 sig_type=std_logic lab=n6}
C {lab_pin.sym} 2040 -20 0 0 {name=l17 sig_type=std_logic lab=n5}
C {lab_pin.sym} 2040 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {string_segment.sym} 0 260 0 0 {name=X7}
C {lab_pin.sym} -60 220 0 0 {name=l19 sig_type=std_logic lab=n7}
C {lab_pin.sym} -60 240 0 0 {name=l20 sig_type=std_logic lab=n6}
C {lab_pin.sym} -60 260 0 0 {name=l21 sig_type=std_logic lab=vss}
C {string_segment.sym} 420 260 0 0 {name=X8}
C {lab_pin.sym} 360 220 0 0 {name=l22 sig_type=std_logic lab=n8}
C {lab_pin.sym} 360 240 0 0 {name=l23 sig_type=std_logic lab=n7}
C {lab_pin.sym} 360 260 0 0 {name=l24 sig_type=std_logic lab=vss}
C {string_segment.sym} 840 260 0 0 {name=X9}
C {lab_pin.sym} 780 220 0 0 {name=l25 sig_type=std_logic lab=n9}
C {lab_pin.sym} 780 240 0 0 {name=l26 sig_type=std_logic lab=n8}
C {lab_pin.sym} 780 260 0 0 {name=l27 sig_type=std_logic lab=vss}
C {string_segment.sym} 1260 260 0 0 {name=X10}
C {lab_pin.sym} 1200 220 0 0 {name=l28 sig_type=std_logic lab=n10}
C {lab_pin.sym} 1200 240 0 0 {name=l29 sig_type=std_logic lab=n9}
C {lab_pin.sym} 1200 260 0 0 {name=l30 sig_type=std_logic lab=vss}
C {string_segment.sym} 1680 260 0 0 {name=X11}
C {lab_pin.sym} 1620 220 0 0 {name=l31 sig_type=std_logic lab=n11}
C {lab_pin.sym} 1620 240 0 0 {name=l32 sig_type=std_logic lab=n10}
C {lab_pin.sym} 1620 260 0 0 {name=l33 sig_type=std_logic lab=vss}
C {string_segment.sym} 2100 260 0 0 {name=X12}
C {lab_pin.sym} 2040 220 0 0 {name=l34 sig_type=std_logic lab=n12}
C {lab_pin.sym} 2040 240 0 0 {name=l35 sig_type=std_logic lab=n11}
C {lab_pin.sym} 2040 260 0 0 {name=l36 sig_type=std_logic lab=vss}
C {string_segment.sym} 0 520 0 0 {name=X13}
C {lab_pin.sym} -60 480 0 0 {name=l37 sig_type=std_logic lab=n13}
C {lab_pin.sym} -60 500 0 0 {name=l38 sig_type=std_logic lab=n12}
C {lab_pin.sym} -60 520 0 0 {name=l39 sig_type=std_logic lab=vss}
C {string_segment.sym} 420 520 0 0 {name=X14}
C {lab_pin.sym} 360 480 0 0 {name=l40 sig_type=std_logic lab=n14}
C {lab_pin.sym} 360 500 0 0 {name=l41 sig_type=std_logic lab=n13}
C {lab_pin.sym} 360 520 0 0 {name=l42 sig_type=std_logic lab=vss}
C {string_segment.sym} 840 520 0 0 {name=X15}
C {lab_pin.sym} 780 480 0 0 {name=l43 sig_type=std_logic lab=n15}
C {lab_pin.sym} 780 500 0 0 {name=l44 sig_type=std_logic lab=n14}
C {lab_pin.sym} 780 520 0 0 {name=l45 sig_type=std_logic lab=vss}
C {string_segment.sym} 1260 520 0 0 {name=X16}
C {lab_pin.sym} 1200 480 0 0 {name=l46 sig_type=std_logic lab=n16}
C {lab_pin.sym} 1200 500 0 0 {name=l47 sig_type=std_logic lab=n15}
C {lab_pin.sym} 1200 520 0 0 {name=l48 sig_type=std_logic lab=vss}
C {string_segment.sym} 1680 520 0 0 {name=X17}
C {lab_pin.sym} 1620 480 0 0 {name=l49 sig_type=std_logic lab=tap17}
C {lab_pin.sym} 1620 500 0 0 {name=l50 sig_type=std_logic lab=n16}
C {lab_pin.sym} 1620 520 0 0 {name=l51 sig_type=std_logic lab=vss}
T {fixed top, nine units
level near the middle of the trim range, between trims 7 and 8} 2060 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2100 520 0 0 {name=R1 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 2100 490 0 0 {name=l52 sig_type=std_logic lab=f1}
C {lab_pin.sym} 2100 550 0 0 {name=l53 sig_type=std_logic lab=tap17}
C {lab_pin.sym} 2080 520 0 1 {name=l54 sig_type=std_logic lab=vss}
T {the string's unit} 2060 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=R2 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 0 750 0 0 {name=l55 sig_type=std_logic lab=f2}
C {lab_pin.sym} 0 810 0 0 {name=l56 sig_type=std_logic lab=f1}
C {lab_pin.sym} -20 780 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 780 0 0 {name=R3 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 420 750 0 0 {name=l58 sig_type=std_logic lab=f3}
C {lab_pin.sym} 420 810 0 0 {name=l59 sig_type=std_logic lab=f2}
C {lab_pin.sym} 400 780 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 780 0 0 {name=R4 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 840 750 0 0 {name=l61 sig_type=std_logic lab=f4}
C {lab_pin.sym} 840 810 0 0 {name=l62 sig_type=std_logic lab=f3}
C {lab_pin.sym} 820 780 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 780 0 0 {name=R5 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 1260 750 0 0 {name=l64 sig_type=std_logic lab=f5}
C {lab_pin.sym} 1260 810 0 0 {name=l65 sig_type=std_logic lab=f4}
C {lab_pin.sym} 1240 780 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 780 0 0 {name=R6 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 1680 750 0 0 {name=l67 sig_type=std_logic lab=f6}
C {lab_pin.sym} 1680 810 0 0 {name=l68 sig_type=std_logic lab=f5}
C {lab_pin.sym} 1660 780 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 780 0 0 {name=R7 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 2100 750 0 0 {name=l70 sig_type=std_logic lab=f7}
C {lab_pin.sym} 2100 810 0 0 {name=l71 sig_type=std_logic lab=f6}
C {lab_pin.sym} 2080 780 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=R8 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 0 1010 0 0 {name=l73 sig_type=std_logic lab=f8}
C {lab_pin.sym} 0 1070 0 0 {name=l74 sig_type=std_logic lab=f7}
C {lab_pin.sym} -20 1040 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 1040 0 0 {name=R9 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 420 1010 0 0 {name=l76 sig_type=std_logic lab=top}
C {lab_pin.sym} 420 1070 0 0 {name=l77 sig_type=std_logic lab=f8}
C {lab_pin.sym} 400 1040 0 1 {name=l78 sig_type=std_logic lab=vss}
T {tree switches
native alone, every tap at or below 1.22 V; l=4 keeps its .noise channel noise positive} 800 930 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 840 1040 0 0 {name=M1 model=nfet_05v0_nvt W=1 L=4 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 860 1010 0 0 {name=l79 sig_type=std_logic lab=pair0}
C {lab_pin.sym} 820 1040 0 1 {name=l80 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 860 1070 0 0 {name=l81 sig_type=std_logic lab=n10}
C {lab_pin.sym} 860 1040 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1260 1040 0 0 {name=M3 model=nfet_05v0_nvt W=1 L=4 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l83 sig_type=std_logic lab=pair0}
C {lab_pin.sym} 1240 1040 0 1 {name=l84 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1280 1070 0 0 {name=l85 sig_type=std_logic lab=n11}
C {lab_pin.sym} 1280 1040 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1680 1040 0 0 {name=M5 model=nfet_05v0_nvt W=1 L=4 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 0 {name=l87 sig_type=std_logic lab=pair1}
C {lab_pin.sym} 1660 1040 0 1 {name=l88 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 1700 1070 0 0 {name=l89 sig_type=std_logic lab=n12}
C {lab_pin.sym} 1700 1040 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 2100 1040 0 0 {name=M7 model=nfet_05v0_nvt W=1 L=4 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 0 {name=l91 sig_type=std_logic lab=pair1}
C {lab_pin.sym} 2080 1040 0 1 {name=l92 sig_type=std_logic lab=c0}
C {lab_pin.sym} 2120 1070 0 0 {name=l93 sig_type=std_logic lab=n13}
C {lab_pin.sym} 2120 1040 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 1300 0 0 {name=M9 model=nfet_05v0_nvt W=1 L=4 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l95 sig_type=std_logic lab=pair2}
C {lab_pin.sym} -20 1300 0 1 {name=l96 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 20 1330 0 0 {name=l97 sig_type=std_logic lab=n14}
C {lab_pin.sym} 20 1300 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 420 1300 0 0 {name=M11 model=nfet_05v0_nvt W=1 L=4 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 440 1270 0 0 {name=l99 sig_type=std_logic lab=pair2}
C {lab_pin.sym} 400 1300 0 1 {name=l100 sig_type=std_logic lab=c0}
C {lab_pin.sym} 440 1330 0 0 {name=l101 sig_type=std_logic lab=n15}
C {lab_pin.sym} 440 1300 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 840 1300 0 0 {name=M13 model=nfet_05v0_nvt W=1 L=4 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 860 1270 0 0 {name=l103 sig_type=std_logic lab=pair3}
C {lab_pin.sym} 820 1300 0 1 {name=l104 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 860 1330 0 0 {name=l105 sig_type=std_logic lab=n16}
C {lab_pin.sym} 860 1300 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1260 1300 0 0 {name=M15 model=nfet_05v0_nvt W=1 L=4 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l107 sig_type=std_logic lab=pair3}
C {lab_pin.sym} 1240 1300 0 1 {name=l108 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1280 1330 0 0 {name=l109 sig_type=std_logic lab=tap17}
C {lab_pin.sym} 1280 1300 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1680 1300 0 0 {name=M17 model=nfet_05v0_nvt W=1 L=4 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 0 {name=l111 sig_type=std_logic lab=half0}
C {lab_pin.sym} 1660 1300 0 1 {name=l112 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 1700 1330 0 0 {name=l113 sig_type=std_logic lab=pair0}
C {lab_pin.sym} 1700 1300 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 2100 1300 0 0 {name=M19 model=nfet_05v0_nvt W=1 L=4 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 0 {name=l115 sig_type=std_logic lab=half0}
C {lab_pin.sym} 2080 1300 0 1 {name=l116 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2120 1330 0 0 {name=l117 sig_type=std_logic lab=pair1}
C {lab_pin.sym} 2120 1300 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 1560 0 0 {name=M21 model=nfet_05v0_nvt W=1 L=4 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l119 sig_type=std_logic lab=half1}
C {lab_pin.sym} -20 1560 0 1 {name=l120 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 20 1590 0 0 {name=l121 sig_type=std_logic lab=pair2}
C {lab_pin.sym} 20 1560 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 420 1560 0 0 {name=M23 model=nfet_05v0_nvt W=1 L=4 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 440 1530 0 0 {name=l123 sig_type=std_logic lab=half1}
C {lab_pin.sym} 400 1560 0 1 {name=l124 sig_type=std_logic lab=c1}
C {lab_pin.sym} 440 1590 0 0 {name=l125 sig_type=std_logic lab=pair3}
C {lab_pin.sym} 440 1560 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 840 1560 0 0 {name=M25 model=nfet_05v0_nvt W=1 L=4 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 860 1530 0 0 {name=l127 sig_type=std_logic lab=tap}
C {lab_pin.sym} 820 1560 0 1 {name=l128 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 860 1590 0 0 {name=l129 sig_type=std_logic lab=half0}
C {lab_pin.sym} 860 1560 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1260 1560 0 0 {name=M27 model=nfet_05v0_nvt W=1 L=4 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 0 {name=l131 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1240 1560 0 1 {name=l132 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1280 1590 0 0 {name=l133 sig_type=std_logic lab=half1}
C {lab_pin.sym} 1280 1560 0 0 {name=l134 sig_type=std_logic lab=vss}
