TerraceRail column rail at power-up: supply ramp from 0, code and trim pins following the supply, bias and reference present, column load rcol drawing 1 or 20 mA at the level

.include ../spice/terracerail.spice
.include fixture.inc
.include bias.inc
* the column amplifiers draw from the rail in proportion to it: 1.8 kohm is 1 mA at the level and 90 ohm 20 mA
.param vdd=3.3 vref=1.2 code=7 trim=8 ramp=10u icol=0 rcol=1.8k
.param code_bit0={code-2*floor(code/2)} code_bit1={floor(code/2)-2*floor(code/4)} code_bit2={floor(code/4)}
.param trim_bit0={trim-2*floor(trim/2)} trim_bit1={floor(trim/2)-2*floor(trim/4)}
.param trim_bit2={floor(trim/4)-2*floor(trim/8)} trim_bit3={floor(trim/8)}

* the run ends 150 us after the ramp, well past the column filter's settling
.csparam ramp={ramp}

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vcode0 code0_drive 0 pwl(0 0 {ramp} {vdd*code_bit0})
vcode1 code1_drive 0 pwl(0 0 {ramp} {vdd*code_bit1})
vcode2 code2_drive 0 pwl(0 0 {ramp} {vdd*code_bit2})
vtrim0 trim0_drive 0 pwl(0 0 {ramp} {vdd*trim_bit0})
vtrim1 trim1_drive 0 pwl(0 0 {ramp} {vdd*trim_bit1})
vtrim2 trim2_drive 0 pwl(0 0 {ramp} {vdd*trim_bit2})
vtrim3 trim3_drive 0 pwl(0 0 {ramp} {vdd*trim_bit3})
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k

xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out col terracerail

.control
let stop = ramp + 150e-6
save v(col) v(colload) v(vdd)
tran 10n $&stop 0 50n
wrdata col_powerup.dat v(col) v(colload) v(vdd)
.endc
