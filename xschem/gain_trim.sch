v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/draw.py from xschem/cells/gain_trim.cir} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=vss}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=vref}
C {iopin.sym} 240 -120 0 0 {name=p3 lab=top}
C {ipin.sym} 360 -120 0 0 {name=p4 lab=t0}
C {ipin.sym} 480 -120 0 0 {name=p5 lab=t1}
C {ipin.sym} 600 -120 0 0 {name=p6 lab=t2}
C {ipin.sym} 720 -120 0 0 {name=p7 lab=t3}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=g0}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vref}
C {lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {trim segment, 0.33% of the string} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 420 0 0 0 {name=M1 model=nfet_05v0_nvt W=768 L=3 nf=32 mult=1 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l4 sig_type=std_logic lab=vref}
C {lab_pin.sym} 400 0 0 1 {name=l5 sig_type=std_logic lab=t0}
C {lab_pin.sym} 440 30 0 0 {name=l6 sig_type=std_logic lab=g0}
C {lab_pin.sym} 440 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {on-resistance in proportion to the group keeps the steps equal} 380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R2 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 840 -30 0 0 {name=l8 sig_type=std_logic lab=s2}
C {lab_pin.sym} 840 30 0 0 {name=l9 sig_type=std_logic lab=g0}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {trim segment, 0.33% of the string} 800 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 0 0 0 {name=R3 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l11 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1260 30 0 0 {name=l12 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1240 0 0 1 {name=l13 sig_type=std_logic lab=vss}
T {trim segment, 0.33% of the string} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1680 0 0 0 {name=M3 model=nfet_05v0_nvt W=384 L=3 nf=16 mult=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l14 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1660 0 0 1 {name=l15 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1700 30 0 0 {name=l16 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1700 0 0 0 {name=l17 sig_type=std_logic lab=vss}
T {on-resistance in proportion to the group keeps the steps equal} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R4 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l18 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2100 30 0 0 {name=l19 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2080 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {trim segment, 0.33% of the string} 2060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R5 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 0 230 0 0 {name=l21 sig_type=std_logic lab=s5}
C {lab_pin.sym} 0 290 0 0 {name=l22 sig_type=std_logic lab=s4}
C {lab_pin.sym} -20 260 0 1 {name=l23 sig_type=std_logic lab=vss}
T {trim segment, 0.33% of the string} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 260 0 0 {name=R6 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 420 230 0 0 {name=l24 sig_type=std_logic lab=s6}
C {lab_pin.sym} 420 290 0 0 {name=l25 sig_type=std_logic lab=s5}
C {lab_pin.sym} 400 260 0 1 {name=l26 sig_type=std_logic lab=vss}
T {trim segment, 0.33% of the string} 380 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 260 0 0 {name=R7 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 840 230 0 0 {name=l27 sig_type=std_logic lab=g2}
C {lab_pin.sym} 840 290 0 0 {name=l28 sig_type=std_logic lab=s6}
C {lab_pin.sym} 820 260 0 1 {name=l29 sig_type=std_logic lab=vss}
T {trim segment, 0.33% of the string} 800 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1260 260 0 0 {name=M5 model=nfet_05v0_nvt W=192 L=3 nf=8 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l30 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1240 260 0 1 {name=l31 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1280 290 0 0 {name=l32 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1280 260 0 0 {name=l33 sig_type=std_logic lab=vss}
T {on-resistance in proportion to the group keeps the steps equal} 1220 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 260 0 0 {name=R8 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 1680 230 0 0 {name=l34 sig_type=std_logic lab=s8}
C {lab_pin.sym} 1680 290 0 0 {name=l35 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1660 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {trim segment, 0.33% of the string} 1640 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 260 0 0 {name=R9 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 2100 230 0 0 {name=l37 sig_type=std_logic lab=s9}
C {lab_pin.sym} 2100 290 0 0 {name=l38 sig_type=std_logic lab=s8}
C {lab_pin.sym} 2080 260 0 1 {name=l39 sig_type=std_logic lab=vss}
T {trim segment, 0.33% of the string} 2060 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=R10 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 0 490 0 0 {name=l40 sig_type=std_logic lab=s10}
C {lab_pin.sym} 0 550 0 0 {name=l41 sig_type=std_logic lab=s9}
C {lab_pin.sym} -20 520 0 1 {name=l42 sig_type=std_logic lab=vss}
T {trim segment, 0.33% of the string} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 520 0 0 {name=R11 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 420 490 0 0 {name=l43 sig_type=std_logic lab=s11}
C {lab_pin.sym} 420 550 0 0 {name=l44 sig_type=std_logic lab=s10}
C {lab_pin.sym} 400 520 0 1 {name=l45 sig_type=std_logic lab=vss}
T {trim segment, 0.33% of the string} 380 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 520 0 0 {name=R12 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 840 490 0 0 {name=l46 sig_type=std_logic lab=s12}
C {lab_pin.sym} 840 550 0 0 {name=l47 sig_type=std_logic lab=s11}
C {lab_pin.sym} 820 520 0 1 {name=l48 sig_type=std_logic lab=vss}
T {trim segment, 0.33% of the string} 800 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 520 0 0 {name=R13 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 1260 490 0 0 {name=l49 sig_type=std_logic lab=s13}
C {lab_pin.sym} 1260 550 0 0 {name=l50 sig_type=std_logic lab=s12}
C {lab_pin.sym} 1240 520 0 1 {name=l51 sig_type=std_logic lab=vss}
T {trim segment, 0.33% of the string} 1220 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 520 0 0 {name=R14 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 1680 490 0 0 {name=l52 sig_type=std_logic lab=s14}
C {lab_pin.sym} 1680 550 0 0 {name=l53 sig_type=std_logic lab=s13}
C {lab_pin.sym} 1660 520 0 1 {name=l54 sig_type=std_logic lab=vss}
T {trim segment, 0.33% of the string} 1640 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 520 0 0 {name=R15 model=res_high_po W=1.41 L=5.4 mult=1}
C {lab_pin.sym} 2100 490 0 0 {name=l55 sig_type=std_logic lab=top}
C {lab_pin.sym} 2100 550 0 0 {name=l56 sig_type=std_logic lab=s14}
C {lab_pin.sym} 2080 520 0 1 {name=l57 sig_type=std_logic lab=vss}
T {trim segment, 0.33% of the string} 2060 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 780 0 0 {name=M7 model=nfet_05v0_nvt W=96 L=3 nf=4 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l58 sig_type=std_logic lab=g2}
C {lab_pin.sym} -20 780 0 1 {name=l59 sig_type=std_logic lab=t3}
C {lab_pin.sym} 20 810 0 0 {name=l60 sig_type=std_logic lab=top}
C {lab_pin.sym} 20 780 0 0 {name=l61 sig_type=std_logic lab=vss}
T {on-resistance in proportion to the group keeps the steps equal} -40 830 0 0 0.2 0.2 {}
