TerraceRail supply rejection at 100 kHz, 10 mA load, every code, and its curve at codes 0 and 7

.include ../spice/terracerail.spice
.include fixture.inc
.include bias.inc
.include pins.inc
.param vdd=3.3 vref=1.2 iload=0.01 code=0 trim=8

vsupply vdd 0 dc {vdd} ac 1
iload load 0 {iload}

xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out col terracerail

.control
op
let high = v(vdd)
set high = $&high
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $high * ($code % 2)
  let bit1 = $high * (floor($code / 2) % 2)
  let bit2 = $high * floor($code / 4)
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  ac lin 1 100k 100k
  let psrr_db = -db(v(out))
  print psrr_db
end

* the datasheet's curve, swept after the printed figures so that they stay untouched; written, not printed
foreach code 0 7
  let bit0 = $high * ($code % 2)
  let bit1 = $high * (floor($code / 2) % 2)
  let bit2 = $high * floor($code / 4)
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  ac dec 10 100 100meg
  let rejection_db = -db(v(out))
  wrdata psrr_$code rejection_db
end
.endc
