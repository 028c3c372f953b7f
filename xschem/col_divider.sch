v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/draw.py from xschem/cells/col_divider.cir} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=out}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=fb}
C {iopin.sym} 240 -120 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=u1}
C {lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {3.7 kohm, 371 um2 at the kit's 5.73 um width, more than a string unit's 151 um2; 100 kohm in all} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 0 0 0 {name=R2 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 420 -30 0 0 {name=l4 sig_type=std_logic lab=u1}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=u2}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R3 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 840 -30 0 0 {name=l7 sig_type=std_logic lab=u2}
C {lab_pin.sym} 840 30 0 0 {name=l8 sig_type=std_logic lab=u3}
C {lab_pin.sym} 820 0 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 0 0 0 {name=R4 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l10 sig_type=std_logic lab=u3}
C {lab_pin.sym} 1260 30 0 0 {name=l11 sig_type=std_logic lab=u4}
C {lab_pin.sym} 1240 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=R5 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l13 sig_type=std_logic lab=u4}
C {lab_pin.sym} 1680 30 0 0 {name=l14 sig_type=std_logic lab=u5}
C {lab_pin.sym} 1660 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R6 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l16 sig_type=std_logic lab=u5}
C {lab_pin.sym} 2100 30 0 0 {name=l17 sig_type=std_logic lab=u6}
C {lab_pin.sym} 2080 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R7 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 0 230 0 0 {name=l19 sig_type=std_logic lab=u6}
C {lab_pin.sym} 0 290 0 0 {name=l20 sig_type=std_logic lab=u7}
C {lab_pin.sym} -20 260 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 260 0 0 {name=R8 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 420 230 0 0 {name=l22 sig_type=std_logic lab=u7}
C {lab_pin.sym} 420 290 0 0 {name=l23 sig_type=std_logic lab=u8}
C {lab_pin.sym} 400 260 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 260 0 0 {name=R9 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 840 230 0 0 {name=l25 sig_type=std_logic lab=u8}
C {lab_pin.sym} 840 290 0 0 {name=l26 sig_type=std_logic lab=u9}
C {lab_pin.sym} 820 260 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 260 0 0 {name=R10 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 1260 230 0 0 {name=l28 sig_type=std_logic lab=u9}
C {lab_pin.sym} 1260 290 0 0 {name=l29 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1240 260 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 260 0 0 {name=R11 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 1680 230 0 0 {name=l31 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1680 290 0 0 {name=l32 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1660 260 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 260 0 0 {name=R12 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 2100 230 0 0 {name=l34 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2100 290 0 0 {name=l35 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2080 260 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=R13 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 0 490 0 0 {name=l37 sig_type=std_logic lab=d2}
C {lab_pin.sym} 0 550 0 0 {name=l38 sig_type=std_logic lab=d3}
C {lab_pin.sym} -20 520 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 520 0 0 {name=R14 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 420 490 0 0 {name=l40 sig_type=std_logic lab=d3}
C {lab_pin.sym} 420 550 0 0 {name=l41 sig_type=std_logic lab=d4}
C {lab_pin.sym} 400 520 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 520 0 0 {name=R15 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 840 490 0 0 {name=l43 sig_type=std_logic lab=d4}
C {lab_pin.sym} 840 550 0 0 {name=l44 sig_type=std_logic lab=d5}
C {lab_pin.sym} 820 520 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 520 0 0 {name=R16 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 1260 490 0 0 {name=l46 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1260 550 0 0 {name=l47 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1240 520 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 520 0 0 {name=R17 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 1680 490 0 0 {name=l49 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1680 550 0 0 {name=l50 sig_type=std_logic lab=d7}
C {lab_pin.sym} 1660 520 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 520 0 0 {name=R18 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 2100 490 0 0 {name=l52 sig_type=std_logic lab=d7}
C {lab_pin.sym} 2100 550 0 0 {name=l53 sig_type=std_logic lab=d8}
C {lab_pin.sym} 2080 520 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=R19 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 0 750 0 0 {name=l55 sig_type=std_logic lab=d8}
C {lab_pin.sym} 0 810 0 0 {name=l56 sig_type=std_logic lab=d9}
C {lab_pin.sym} -20 780 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 780 0 0 {name=R20 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 420 750 0 0 {name=l58 sig_type=std_logic lab=d9}
C {lab_pin.sym} 420 810 0 0 {name=l59 sig_type=std_logic lab=d10}
C {lab_pin.sym} 400 780 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 780 0 0 {name=R21 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 840 750 0 0 {name=l61 sig_type=std_logic lab=d10}
C {lab_pin.sym} 840 810 0 0 {name=l62 sig_type=std_logic lab=d11}
C {lab_pin.sym} 820 780 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 780 0 0 {name=R22 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 1260 750 0 0 {name=l64 sig_type=std_logic lab=d11}
C {lab_pin.sym} 1260 810 0 0 {name=l65 sig_type=std_logic lab=d12}
C {lab_pin.sym} 1240 780 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 780 0 0 {name=R23 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 1680 750 0 0 {name=l67 sig_type=std_logic lab=d12}
C {lab_pin.sym} 1680 810 0 0 {name=l68 sig_type=std_logic lab=d13}
C {lab_pin.sym} 1660 780 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 780 0 0 {name=R24 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 2100 750 0 0 {name=l70 sig_type=std_logic lab=d13}
C {lab_pin.sym} 2100 810 0 0 {name=l71 sig_type=std_logic lab=d14}
C {lab_pin.sym} 2080 780 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=R25 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 0 1010 0 0 {name=l73 sig_type=std_logic lab=d14}
C {lab_pin.sym} 0 1070 0 0 {name=l74 sig_type=std_logic lab=d15}
C {lab_pin.sym} -20 1040 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 1040 0 0 {name=R26 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 420 1010 0 0 {name=l76 sig_type=std_logic lab=d15}
C {lab_pin.sym} 420 1070 0 0 {name=l77 sig_type=std_logic lab=d16}
C {lab_pin.sym} 400 1040 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1040 0 0 {name=R27 model=res_high_po W=5.73 L=64.7 mult=1}
C {lab_pin.sym} 840 1010 0 0 {name=l79 sig_type=std_logic lab=d16}
C {lab_pin.sym} 840 1070 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1040 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1040 0 0 {name=Cff W=27 L=27 MF=4 spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 0 {name=l82 sig_type=std_logic lab=out}
C {lab_pin.sym} 1260 1070 0 0 {name=l83 sig_type=std_logic lab=fb}
T {5.9 pF in four units, as the kit draws a MIM of at most 30 um a side, more than the 3.4 pF (1.7 times the input pair's 2 pF of gate) that would cancel the divider's pole, so fb follows the pin at high frequency} 1220 1090 0 0 0.2 0.2 {}
