v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/draw.py from xschem/cells/col_filter.cir} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=in}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=out}
C {iopin.sym} 240 -120 0 0 {name=p3 lab=ref}
C {iopin.sym} 360 -120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 model=res_high_po W=1.41 L=107 mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=r1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {the string's unit, 25 kohm, so the corner tracks the string's resistance} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 0 0 0 {name=R2 model=res_high_po W=1.41 L=107 mult=1}
C {lab_pin.sym} 420 -30 0 0 {name=l4 sig_type=std_logic lab=r2}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=r1}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R3 model=res_high_po W=1.41 L=107 mult=1}
C {lab_pin.sym} 840 -30 0 0 {name=l7 sig_type=std_logic lab=r3}
C {lab_pin.sym} 840 30 0 0 {name=l8 sig_type=std_logic lab=r2}
C {lab_pin.sym} 820 0 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 0 0 0 {name=R4 model=res_high_po W=1.41 L=107 mult=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l10 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1260 30 0 0 {name=l11 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1240 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=R5 model=res_high_po W=1.41 L=107 mult=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l13 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1680 30 0 0 {name=l14 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1660 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R6 model=res_high_po W=1.41 L=107 mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l16 sig_type=std_logic lab=r6}
C {lab_pin.sym} 2100 30 0 0 {name=l17 sig_type=std_logic lab=r5}
C {lab_pin.sym} 2080 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R7 model=res_high_po W=1.41 L=107 mult=1}
C {lab_pin.sym} 0 230 0 0 {name=l19 sig_type=std_logic lab=r7}
C {lab_pin.sym} 0 290 0 0 {name=l20 sig_type=std_logic lab=r6}
C {lab_pin.sym} -20 260 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 260 0 0 {name=R8 model=res_high_po W=1.41 L=107 mult=1}
C {lab_pin.sym} 420 230 0 0 {name=l22 sig_type=std_logic lab=r8}
C {lab_pin.sym} 420 290 0 0 {name=l23 sig_type=std_logic lab=r7}
C {lab_pin.sym} 400 260 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 260 0 0 {name=R9 model=res_high_po W=1.41 L=107 mult=1}
C {lab_pin.sym} 840 230 0 0 {name=l25 sig_type=std_logic lab=r9}
C {lab_pin.sym} 840 290 0 0 {name=l26 sig_type=std_logic lab=r8}
C {lab_pin.sym} 820 260 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 260 0 0 {name=R10 model=res_high_po W=1.41 L=107 mult=1}
C {lab_pin.sym} 1260 230 0 0 {name=l28 sig_type=std_logic lab=r10}
C {lab_pin.sym} 1260 290 0 0 {name=l29 sig_type=std_logic lab=r9}
C {lab_pin.sym} 1240 260 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 260 0 0 {name=R11 model=res_high_po W=1.41 L=107 mult=1}
C {lab_pin.sym} 1680 230 0 0 {name=l31 sig_type=std_logic lab=r11}
C {lab_pin.sym} 1680 290 0 0 {name=l32 sig_type=std_logic lab=r10}
C {lab_pin.sym} 1660 260 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 260 0 0 {name=R12 model=res_high_po W=1.41 L=107 mult=1}
C {lab_pin.sym} 2100 230 0 0 {name=l34 sig_type=std_logic lab=r12}
C {lab_pin.sym} 2100 290 0 0 {name=l35 sig_type=std_logic lab=r11}
C {lab_pin.sym} 2080 260 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=R13 model=res_high_po W=1.41 L=107 mult=1}
C {lab_pin.sym} 0 490 0 0 {name=l37 sig_type=std_logic lab=r13}
C {lab_pin.sym} 0 550 0 0 {name=l38 sig_type=std_logic lab=r12}
C {lab_pin.sym} -20 520 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 520 0 0 {name=R14 model=res_high_po W=1.41 L=107 mult=1}
C {lab_pin.sym} 420 490 0 0 {name=l40 sig_type=std_logic lab=r14}
C {lab_pin.sym} 420 550 0 0 {name=l41 sig_type=std_logic lab=r13}
C {lab_pin.sym} 400 520 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 520 0 0 {name=R15 model=res_high_po W=1.41 L=107 mult=1}
C {lab_pin.sym} 840 490 0 0 {name=l43 sig_type=std_logic lab=r15}
C {lab_pin.sym} 840 550 0 0 {name=l44 sig_type=std_logic lab=r14}
C {lab_pin.sym} 820 520 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 520 0 0 {name=R16 model=res_high_po W=1.41 L=107 mult=1}
C {lab_pin.sym} 1260 490 0 0 {name=l46 sig_type=std_logic lab=r16}
C {lab_pin.sym} 1260 550 0 0 {name=l47 sig_type=std_logic lab=r15}
C {lab_pin.sym} 1240 520 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 520 0 0 {name=R17 model=res_high_po W=1.41 L=107 mult=1}
C {lab_pin.sym} 1680 490 0 0 {name=l49 sig_type=std_logic lab=r17}
C {lab_pin.sym} 1680 550 0 0 {name=l50 sig_type=std_logic lab=r16}
C {lab_pin.sym} 1660 520 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 520 0 0 {name=R18 model=res_high_po W=1.41 L=107 mult=1}
C {lab_pin.sym} 2100 490 0 0 {name=l52 sig_type=std_logic lab=r18}
C {lab_pin.sym} 2100 550 0 0 {name=l53 sig_type=std_logic lab=r17}
C {lab_pin.sym} 2080 520 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=R19 model=res_high_po W=1.41 L=107 mult=1}
C {lab_pin.sym} 0 750 0 0 {name=l55 sig_type=std_logic lab=r19}
C {lab_pin.sym} 0 810 0 0 {name=l56 sig_type=std_logic lab=r18}
C {lab_pin.sym} -20 780 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 780 0 0 {name=R20 model=res_high_po W=1.41 L=107 mult=1}
C {lab_pin.sym} 420 750 0 0 {name=l58 sig_type=std_logic lab=r20}
C {lab_pin.sym} 420 810 0 0 {name=l59 sig_type=std_logic lab=r19}
C {lab_pin.sym} 400 780 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 780 0 0 {name=R21 model=res_high_po W=1.41 L=107 mult=1}
C {lab_pin.sym} 840 750 0 0 {name=l61 sig_type=std_logic lab=r21}
C {lab_pin.sym} 840 810 0 0 {name=l62 sig_type=std_logic lab=r20}
C {lab_pin.sym} 820 780 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 780 0 0 {name=R22 model=res_high_po W=1.41 L=107 mult=1}
C {lab_pin.sym} 1260 750 0 0 {name=l64 sig_type=std_logic lab=out}
C {lab_pin.sym} 1260 810 0 0 {name=l65 sig_type=std_logic lab=r21}
C {lab_pin.sym} 1240 780 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 780 0 0 {name=Cref W=30 L=30 MF=21 spiceprefix=X}
C {lab_pin.sym} 1680 750 0 0 {name=l67 sig_type=std_logic lab=out}
C {lab_pin.sym} 1680 810 0 0 {name=l68 sig_type=std_logic lab=ref}
T {38 pF to the reference pin, so a reference that arrives late charges the filter through the pin and not through the string} 1640 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 780 0 0 {name=Cgnd W=30 L=17 MF=2 spiceprefix=X}
C {lab_pin.sym} 2100 750 0 0 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 2100 810 0 0 {name=l70 sig_type=std_logic lab=vss}
T {2.1 pF in two units, the rest of 0.948 of tap 17's share; together 10 uV rms of kT/C and a corner near 7 kHz, so the charge the column amplifier's tail couples in at start-up drains slowly into tap 17} 2060 830 0 0 0.2 0.2 {}
