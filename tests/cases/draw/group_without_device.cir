.iopin vss
.opin y

R1 y vss vss res_high_po W=1.41 L=10 mult=1 ; about 2 kohm

* pass switches ; native, both inputs below 1.2 V
