.iopin in out ref vss

* 550 kohm from 22 string units
R1 r1 in vss res_high_po W=1.41 L=107 mult=1 ; the string's unit, 25 kohm, so the corner tracks the string's resistance
R2 r2 r1 vss res_high_po W=1.41 L=107 mult=1
R3 r3 r2 vss res_high_po W=1.41 L=107 mult=1
R4 r4 r3 vss res_high_po W=1.41 L=107 mult=1
R5 r5 r4 vss res_high_po W=1.41 L=107 mult=1
R6 r6 r5 vss res_high_po W=1.41 L=107 mult=1
R7 r7 r6 vss res_high_po W=1.41 L=107 mult=1
R8 r8 r7 vss res_high_po W=1.41 L=107 mult=1
R9 r9 r8 vss res_high_po W=1.41 L=107 mult=1
R10 r10 r9 vss res_high_po W=1.41 L=107 mult=1
R11 r11 r10 vss res_high_po W=1.41 L=107 mult=1
R12 r12 r11 vss res_high_po W=1.41 L=107 mult=1
R13 r13 r12 vss res_high_po W=1.41 L=107 mult=1
R14 r14 r13 vss res_high_po W=1.41 L=107 mult=1
R15 r15 r14 vss res_high_po W=1.41 L=107 mult=1
R16 r16 r15 vss res_high_po W=1.41 L=107 mult=1
R17 r17 r16 vss res_high_po W=1.41 L=107 mult=1
R18 r18 r17 vss res_high_po W=1.41 L=107 mult=1
R19 r19 r18 vss res_high_po W=1.41 L=107 mult=1
R20 r20 r19 vss res_high_po W=1.41 L=107 mult=1
R21 r21 r20 vss res_high_po W=1.41 L=107 mult=1
R22 out r21 vss res_high_po W=1.41 L=107 mult=1

* 40 pF in two parts, split as tap 17 divides the reference pin at trim code 8
Cref out ref cap_mim_m3_1 W=30 L=30 MF=21 ; 38 pF to the reference pin, so a reference that arrives late charges the filter through the pin and not through the string
Cgnd out vss cap_mim_m3_1 W=30 L=17 MF=2 ; 2.1 pF in two units, the rest of 0.948 of tap 17's share; together 10 uV rms of kT/C and a corner near 7 kHz, so the charge the column amplifier's tail couples in at start-up drains slowly into tap 17
