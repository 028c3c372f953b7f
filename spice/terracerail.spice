* TerraceRail, pins only

.include terracerail_open.spice

.subckt terracerail vdd vss vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out col
xopen vdd vss vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out vg vg x x vdd vdd
+ col vgc vgc xc xc vdd vdd terracerail_open
.ends terracerail
