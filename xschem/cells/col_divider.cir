.iopin out fb vss

* upper arm, ten units from the pin
R1 out u1 vss res_high_po W=5.73 L=64.7 mult=1 ; 3.7 kohm, 371 um2 at the kit's 5.73 um width, more than a string unit's 151 um2; 100 kohm in all
R2 u1 u2 vss res_high_po W=5.73 L=64.7 mult=1
R3 u2 u3 vss res_high_po W=5.73 L=64.7 mult=1
R4 u3 u4 vss res_high_po W=5.73 L=64.7 mult=1
R5 u4 u5 vss res_high_po W=5.73 L=64.7 mult=1
R6 u5 u6 vss res_high_po W=5.73 L=64.7 mult=1
R7 u6 u7 vss res_high_po W=5.73 L=64.7 mult=1
R8 u7 u8 vss res_high_po W=5.73 L=64.7 mult=1
R9 u8 u9 vss res_high_po W=5.73 L=64.7 mult=1
R10 u9 fb vss res_high_po W=5.73 L=64.7 mult=1

* lower arm, seventeen units to vss
R11 fb d1 vss res_high_po W=5.73 L=64.7 mult=1
R12 d1 d2 vss res_high_po W=5.73 L=64.7 mult=1
R13 d2 d3 vss res_high_po W=5.73 L=64.7 mult=1
R14 d3 d4 vss res_high_po W=5.73 L=64.7 mult=1
R15 d4 d5 vss res_high_po W=5.73 L=64.7 mult=1
R16 d5 d6 vss res_high_po W=5.73 L=64.7 mult=1
R17 d6 d7 vss res_high_po W=5.73 L=64.7 mult=1
R18 d7 d8 vss res_high_po W=5.73 L=64.7 mult=1
R19 d8 d9 vss res_high_po W=5.73 L=64.7 mult=1
R20 d9 d10 vss res_high_po W=5.73 L=64.7 mult=1
R21 d10 d11 vss res_high_po W=5.73 L=64.7 mult=1
R22 d11 d12 vss res_high_po W=5.73 L=64.7 mult=1
R23 d12 d13 vss res_high_po W=5.73 L=64.7 mult=1
R24 d13 d14 vss res_high_po W=5.73 L=64.7 mult=1
R25 d14 d15 vss res_high_po W=5.73 L=64.7 mult=1
R26 d15 d16 vss res_high_po W=5.73 L=64.7 mult=1
R27 d16 vss vss res_high_po W=5.73 L=64.7 mult=1

* feed-forward across the upper arm
Cff out fb cap_mim_m3_1 W=27 L=27 MF=4 ; 5.9 pF in four units, as the kit draws a MIM of at most 30 um a side, more than the 3.4 pF (1.7 times the input pair's 2 pF of gate) that would cancel the divider's pole, so fb follows the pin at high frequency
