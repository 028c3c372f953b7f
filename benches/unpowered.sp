TerraceRail with the supply at 0 V: current into the vref pin, reference at 1.2 V behind 1 kohm, code and trim pins driven high

.include ../spice/terracerail.spice
.include fixture.inc
.param vdd=3.3 vref=1.2 code=7 trim=8 logic=3.3 icol=0 rcol=1.8k
.param code_bit0={code-2*floor(code/2)} code_bit1={floor(code/2)-2*floor(code/4)} code_bit2={floor(code/4)}
.param trim_bit0={trim-2*floor(trim/2)} trim_bit1={floor(trim/2)-2*floor(trim/4)}
.param trim_bit2={floor(trim/4)-2*floor(trim/8)} trim_bit3={floor(trim/8)}

* the supply held at 0 V; the pins driven from logic that is already up
vsupply vdd 0 {0*vdd}
vcode0 code0_drive 0 {logic*code_bit0}
vcode1 code1_drive 0 {logic*code_bit1}
vcode2 code2_drive 0 {logic*code_bit2}
vtrim0 trim0_drive 0 {logic*trim_bit0}
vtrim1 trim1_drive 0 {logic*trim_bit1}
vtrim2 trim2_drive 0 {logic*trim_bit2}
vtrim3 trim3_drive 0 {logic*trim_bit3}
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
ibias 0 ibias 0
rbias ibias 0 10meg
iload load 0 0

xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out col terracerail

* a failed operating point would fall back to a transient, so the current is read from one
.control
save i(vreference) v(vref)
tran 10n 10u 0 50n
meas tran reference avg i(vreference) from=9u to=10u
let ivref_ua = -reference * 1e6
print ivref_ua
.endc
