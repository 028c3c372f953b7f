v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -660 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 0 0 1 {name=p2 lab=vss}
C {ipin.sym} 40 -340 0 0 {name=p3 lab=inp}
C {ipin.sym} 40 -380 0 0 {name=p4 lab=inn}
C {opin.sym} 3000 -300 0 0 {name=p5 lab=vg}
C {iopin.sym} 40 -500 0 1 {name=p6 lab=ibp}
C {iopin.sym} 40 -220 0 1 {name=p7 lab=ibn}
C {ipin.sym} 40 -300 0 0 {name=p8 lab=ss}
B 4 100 -640 960 -460 {dash=5 fill=false}
T {bias references} 115 -630 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -580 0 0 {name=MP0 model=pfet_g5v0d10v5 W=18 L=3 nf=1 mult=1 spiceprefix=X}
T {10 uA diode, unit of
every pmos source} 445 -600 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -580 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -580 2 1 {name=Cs W=30 L=30 MF=5 spiceprefix=X}
T {9 pF soft start, the amplifier's
currents ramp up over about 1 us
when the bias arrives} 770 -605 0 0 0.2 0.2 {}
B 4 100 -280 660 -20 {dash=5 fill=false}
T {cascode bias} 115 -270 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 -90 0 0 {name=MN0 model=nfet_g5v0d10v5 W=1.2 L=4 nf=1 mult=1 spiceprefix=X}
T {weak diode, cascode
gate near 1.7 V} 445 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -90 0 1 {name=l2 sig_type=std_logic lab=vss}
B 4 980 -640 1860 -330 {dash=5 fill=false}
T {input pair} 995 -630 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1270 -580 0 0 {name=MP1 model=pfet_g5v0d10v5 W=18 L=3 nf=1 mult=2 spiceprefix=X}
T {20 uA tail} 1395 -600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1330 -580 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 -380 0 0 {name=MP2 model=pfet_g5v0d10v5 W=20 L=4 nf=1 mult=4 spiceprefix=X}
T {110 uS against c1 for 2.3 MHz,
320 um2 a side for matching} 1145 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1520 -380 0 0 {name=MP3 model=pfet_g5v0d10v5 W=20 L=4 nf=1 mult=4 spiceprefix=X}
T {matches mp2} 1645 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1470 -380 0 0 {name=l4 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1080 -380 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1580 -380 0 1 {name=l6 sig_type=std_logic lab=tail}
C {lab_wire.sym} 1170 -450 0 0 {name=l7 sig_type=std_logic lab=tail}
B 4 700 -280 1860 -20 {dash=5 fill=false}
T {wide-swing cascode mirror} 715 -270 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 -220 0 0 {name=MN1 model=nfet_g5v0d10v5 W=4 L=1 nf=1 mult=1 spiceprefix=X}
T {cascode, diode side} 1145 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 -220 0 0 {name=MN2 model=nfet_g5v0d10v5 W=4 L=1 nf=1 mult=1 spiceprefix=X}
T {cascode, output side} 1645 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 -90 0 1 {name=MN3 model=nfet_g5v0d10v5 W=12 L=4 nf=1 mult=1 spiceprefix=X}
T {long, gm well below the pair's
to keep its offset share small} 760 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 -90 0 0 {name=MN4 model=nfet_g5v0d10v5 W=12 L=4 nf=1 mult=1 spiceprefix=X}
T {matches mn3} 1645 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 -220 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -220 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -90 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -90 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 -220 0 0 {name=l12 sig_type=std_logic lab=ibn}
C {lab_wire.sym} 1180 -300 0 0 {name=l13 sig_type=std_logic lab=da}
C {lab_pin.sym} 1040 -155 0 0 {name=l14 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1540 -155 0 1 {name=l15 sig_type=std_logic lab=sb}
B 4 1940 -380 2360 -100 {dash=5 fill=false}
T {compensation} 1955 -370 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 2060 -250 0 0 {name=R1 model=res_high_po W=1.41 L=58 mult=1}
T {14 kohm, zero near 1.2 MHz,
less windup on downward
code changes} 2170 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 -160 0 0 {name=C1 W=31 L=31 MF=5 spiceprefix=X}
T {9.8 pF, crossover 1.2 to 2.5 MHz,
bottom plate on the
low-impedance side} 2170 -185 0 0 0.2 0.2 {}
C {lab_wire.sym} 1760 -300 0 0 {name=l16 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2000 -250 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 -205 0 0 {name=l18 sig_type=std_logic lab=nz}
B 4 2380 -640 2920 -20 {dash=5 fill=false}
T {output stage} 2395 -630 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2580 -580 0 0 {name=MP4 model=pfet_g5v0d10v5 W=18 L=3 nf=1 mult=10 spiceprefix=X}
T {100 uA, keeps 0.3 V at vg 2.6 V
slow and cold} 2705 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2580 -70 0 0 {name=MN5 model=nfet_g5v0d10v5 W=6 L=2 nf=1 mult=10 spiceprefix=X}
T {same vgs as mn3 at 100 uA,
no systematic offset} 2705 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2530 -580 0 0 {name=l19 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 2640 -580 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2640 -70 0 1 {name=l21 sig_type=std_logic lab=vss}
N 340 -610 340 -660 {lab=vdd}
N 340 -550 340 -500 {lab=ibp}
N 300 -580 260 -580 {lab=ibp}
N 260 -580 260 -500 {lab=ibp}
N 340 -580 380 -580 {lab=vdd}
N 660 -610 660 -660 {lab=vdd}
N 660 -550 660 -500 {lab=ibp}
N 40 -500 260 -500 {lab=ibp}
N 260 -500 340 -500 {lab=ibp}
N 340 -500 660 -500 {lab=ibp}
N 660 -500 1250 -500 {lab=ibp}
N 340 -60 340 0 {lab=vss}
N 340 -120 340 -220 {lab=ibn}
N 300 -90 260 -90 {lab=ibn}
N 260 -90 260 -220 {lab=ibn}
N 340 -90 380 -90 {lab=vss}
N 40 -220 260 -220 {lab=ibn}
N 260 -220 340 -220 {lab=ibn}
N 340 -220 1000 -220 {lab=ibn}
N 1290 -610 1290 -660 {lab=vdd}
N 1250 -500 1250 -580 {lab=ibp}
N 1290 -580 1330 -580 {lab=vdd}
N 1290 -550 1290 -450 {lab=tail}
N 40 -380 1000 -380 {lab=inn}
N 1500 -380 1470 -380 {lab=inp}
N 1040 -380 1080 -380 {lab=tail}
N 1540 -380 1580 -380 {lab=tail}
N 1040 -410 1040 -450 {lab=tail}
N 1540 -410 1540 -450 {lab=tail}
N 1040 -450 1170 -450 {lab=tail}
N 1170 -450 1290 -450 {lab=tail}
N 1290 -450 1540 -450 {lab=tail}
N 1040 -220 1080 -220 {lab=vss}
N 1540 -220 1580 -220 {lab=vss}
N 1040 -90 1000 -90 {lab=vss}
N 1540 -90 1580 -90 {lab=vss}
N 1500 -220 1460 -220 {lab=ibn}
N 1040 -350 1040 -300 {lab=da}
N 1040 -300 1040 -250 {lab=da}
N 1040 -300 1180 -300 {lab=da}
N 1180 -300 1340 -300 {lab=da}
N 1340 -300 1340 -90 {lab=da}
N 1080 -90 1340 -90 {lab=da}
N 1340 -90 1500 -90 {lab=da}
N 1040 -190 1040 -155 {lab=sa}
N 1040 -155 1040 -120 {lab=sa}
N 1540 -190 1540 -155 {lab=sb}
N 1540 -155 1540 -120 {lab=sb}
N 1040 -60 1040 0 {lab=vss}
N 1540 -60 1540 0 {lab=vss}
N 1540 -350 1540 -300 {lab=n1}
N 1540 -300 1540 -250 {lab=n1}
N 1540 -300 1760 -300 {lab=n1}
N 1760 -300 1900 -300 {lab=n1}
N 1900 -300 2060 -300 {lab=n1}
N 2060 -300 2060 -280 {lab=n1}
N 2040 -250 2000 -250 {lab=vss}
N 2060 -220 2060 -205 {lab=nz}
N 2060 -205 2060 -190 {lab=nz}
N 2600 -610 2600 -660 {lab=vdd}
N 2560 -580 2530 -580 {lab=ibp}
N 2600 -580 2640 -580 {lab=vdd}
N 2600 -70 2640 -70 {lab=vss}
N 2600 -40 2600 0 {lab=vss}
N 1900 -300 1900 -70 {lab=n1}
N 1900 -70 2560 -70 {lab=n1}
N 2600 -550 2600 -300 {lab=vg}
N 2600 -300 2600 -130 {lab=vg}
N 2600 -130 2600 -100 {lab=vg}
N 2060 -130 2600 -130 {lab=vg}
N 2600 -300 3000 -300 {lab=vg}
N 40 -660 340 -660 {lab=vdd}
N 340 -660 660 -660 {lab=vdd}
N 660 -660 1290 -660 {lab=vdd}
N 1290 -660 2600 -660 {lab=vdd}
N 40 0 340 0 {lab=vss}
N 340 0 1040 0 {lab=vss}
N 1040 0 1540 0 {lab=vss}
N 1540 0 2600 0 {lab=vss}
T {soft start} 1215 -890 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -800 0 0 {name=MP5 model=pfet_g5v0d10v5 W=20 L=4 nf=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1320 -770 0 0 {name=l90 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1280 -800 0 1 {name=l91 sig_type=std_logic lab=ss}
C {lab_pin.sym} 1320 -830 0 0 {name=l92 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1320 -800 0 0 {name=l93 sig_type=std_logic lab=tail}
T {third input beside mp3, one finger: the lower of ss
and inp takes the tail, so the level follows the ramp
up and the tap takes over once the ramp passes it} 1260 -750 0 0 0.2 0.2 {}
