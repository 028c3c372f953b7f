.iopin hi lo vss

* one code step of the string, seventeen units in series ; the unit of the whole string and its gain trim, so every ratio is a count of equal units
R1 u1 lo vss res_high_po W=1.41 L=5.4 mult=1 ; 1.49 kohm
R2 u2 u1 vss res_high_po W=1.41 L=5.4 mult=1
R3 u3 u2 vss res_high_po W=1.41 L=5.4 mult=1
R4 u4 u3 vss res_high_po W=1.41 L=5.4 mult=1
R5 u5 u4 vss res_high_po W=1.41 L=5.4 mult=1
R6 u6 u5 vss res_high_po W=1.41 L=5.4 mult=1
R7 u7 u6 vss res_high_po W=1.41 L=5.4 mult=1
R8 u8 u7 vss res_high_po W=1.41 L=5.4 mult=1
R9 u9 u8 vss res_high_po W=1.41 L=5.4 mult=1
R10 u10 u9 vss res_high_po W=1.41 L=5.4 mult=1
R11 u11 u10 vss res_high_po W=1.41 L=5.4 mult=1
R12 u12 u11 vss res_high_po W=1.41 L=5.4 mult=1
R13 u13 u12 vss res_high_po W=1.41 L=5.4 mult=1
R14 u14 u13 vss res_high_po W=1.41 L=5.4 mult=1
R15 u15 u14 vss res_high_po W=1.41 L=5.4 mult=1
R16 u16 u15 vss res_high_po W=1.41 L=5.4 mult=1
R17 hi u16 vss res_high_po W=1.41 L=5.4 mult=1
