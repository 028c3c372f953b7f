.iopin in out vss

* 275 kohm from eleven string units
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
R11 out r10 vss res_high_po W=1.41 L=107 mult=1

* 40 pF to vss
C1 out vss cap_mim_m3_1 W=30 L=30 MF=22 ; 40 pF, 10 uV rms of kT/C at the tap, and a corner near 14 kHz with 275 kohm
