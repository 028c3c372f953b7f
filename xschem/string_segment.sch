v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/draw.py from xschem/cells/string_segment.cir} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=hi}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=lo}
C {iopin.sym} 240 -120 0 0 {name=p3 lab=vss}
T {one code step of the string, seventeen units in series
the unit of the whole string and its gain trim, so every ratio is a count of equal units} -40 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=u1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=lo}
C {lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {1.49 kohm} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 0 0 0 {name=R2 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 420 -30 0 0 {name=l4 sig_type=std_logic lab=u2}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=u1}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R3 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 840 -30 0 0 {name=l7 sig_type=std_logic lab=u3}
C {lab_pin.sym} 840 30 0 0 {name=l8 sig_type=std_logic lab=u2}
C {lab_pin.sym} 820 0 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 0 0 0 {name=R4 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l10 sig_type=std_logic lab=u4}
C {lab_pin.sym} 1260 30 0 0 {name=l11 sig_type=std_logic lab=u3}
C {lab_pin.sym} 1240 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=R5 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l13 sig_type=std_logic lab=u5}
C {lab_pin.sym} 1680 30 0 0 {name=l14 sig_type=std_logic lab=u4}
C {lab_pin.sym} 1660 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R6 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l16 sig_type=std_logic lab=u6}
C {lab_pin.sym} 2100 30 0 0 {name=l17 sig_type=std_logic lab=u5}
C {lab_pin.sym} 2080 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R7 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 0 230 0 0 {name=l19 sig_type=std_logic lab=u7}
C {lab_pin.sym} 0 290 0 0 {name=l20 sig_type=std_logic lab=u6}
C {lab_pin.sym} -20 260 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 260 0 0 {name=R8 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 420 230 0 0 {name=l22 sig_type=std_logic lab=u8}
C {lab_pin.sym} 420 290 0 0 {name=l23 sig_type=std_logic lab=u7}
C {lab_pin.sym} 400 260 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 260 0 0 {name=R9 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 840 230 0 0 {name=l25 sig_type=std_logic lab=u9}
C {lab_pin.sym} 840 290 0 0 {name=l26 sig_type=std_logic lab=u8}
C {lab_pin.sym} 820 260 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 260 0 0 {name=R10 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 1260 230 0 0 {name=l28 sig_type=std_logic lab=u10}
C {lab_pin.sym} 1260 290 0 0 {name=l29 sig_type=std_logic lab=u9}
C {lab_pin.sym} 1240 260 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 260 0 0 {name=R11 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 1680 230 0 0 {name=l31 sig_type=std_logic lab=u11}
C {lab_pin.sym} 1680 290 0 0 {name=l32 sig_type=std_logic lab=u10}
C {lab_pin.sym} 1660 260 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 260 0 0 {name=R12 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 2100 230 0 0 {name=l34 sig_type=std_logic lab=u12}
C {lab_pin.sym} 2100 290 0 0 {name=l35 sig_type=std_logic lab=u11}
C {lab_pin.sym} 2080 260 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=R13 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 0 490 0 0 {name=l37 sig_type=std_logic lab=u13}
C {lab_pin.sym} 0 550 0 0 {name=l38 sig_type=std_logic lab=u12}
C {lab_pin.sym} -20 520 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 520 0 0 {name=R14 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 420 490 0 0 {name=l40 sig_type=std_logic lab=u14}
C {lab_pin.sym} 420 550 0 0 {name=l41 sig_type=std_logic lab=u13}
C {lab_pin.sym} 400 520 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 520 0 0 {name=R15 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 840 490 0 0 {name=l43 sig_type=std_logic lab=u15}
C {lab_pin.sym} 840 550 0 0 {name=l44 sig_type=std_logic lab=u14}
C {lab_pin.sym} 820 520 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 520 0 0 {name=R16 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 1260 490 0 0 {name=l46 sig_type=std_logic lab=u16}
C {lab_pin.sym} 1260 550 0 0 {name=l47 sig_type=std_logic lab=u15}
C {lab_pin.sym} 1240 520 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 520 0 0 {name=R17 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 1680 490 0 0 {name=l49 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1680 550 0 0 {name=l50 sig_type=std_logic lab=u16}
C {lab_pin.sym} 1660 520 0 1 {name=l51 sig_type=std_logic lab=vss}
