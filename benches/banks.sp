Capacitance and ESR of bank_c1 and bank_c2 at every code, AC at 2.44 GHz

VDD vdd 0 {vdd}

* bank_c2, one-port at OUT
VO2 o2 0 dc 0 ac 1
XC2 vdd 0 o2 b24 b23 b22 b21 b20 bank_c2
VB24 b24 0 dc 0
VB23 b23 0 dc 0
VB22 b22 0 dc 0
VB21 b21 0 dc 0
VB20 b20 0 dc 0

* bank_c1, two-port
VD1 d1 0 dc {vdd/2} ac 1
VO1 o1 0 dc 0 ac 0
XC1 vdd 0 d1 o1 b14 b13 b12 b11 b10 bank_c1
VB14 b14 0 dc 0
VB13 b13 0 dc 0
VB12 b12 0 dc 0
VB11 b11 0 dc 0
VB10 b10 0 dc 0

.control
set num_threads=1
save vdd i(vo2) i(vd1) i(vo1)
op
let vddv = v(vdd)
echo "vdd_v = $&vddv"
set vddv = "$&vddv"
foreach cs 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let code = $cs
  let bit0 = (code - 2*floor(code/2)) * $vddv
  let bit1 = (floor(code/2) - 2*floor(code/4)) * $vddv
  let bit2 = (floor(code/4) - 2*floor(code/8)) * $vddv
  let bit3 = (floor(code/8) - 2*floor(code/16)) * $vddv
  let bit4 = floor(code/16) * $vddv
  alter vb20 dc = $&bit0
  alter vb21 dc = $&bit1
  alter vb22 dc = $&bit2
  alter vb23 dc = $&bit3
  alter vb24 dc = $&bit4
  alter vb10 dc = $&bit0
  alter vb11 dc = $&bit1
  alter vb12 dc = $&bit2
  alter vb13 dc = $&bit3
  alter vb14 dc = $&bit4
* pass 1 with D of bank_c1 and OUT of bank_c2 driven
  alter vd1 acmag = 1
  alter vo1 acmag = 0
  ac lin 1 2.44e9 2.44e9
  let w = 2*pi*2.44e9
  let z2 = 1/(-i(vo2))
  let c2ff = -1e15/(w*imag(z2))
  let c2esr = real(z2)
  let y11 = -i(vd1)
  let y21 = -i(vo1)
  let zs = -1/y21
  let c1ff = -1e15/(w*imag(zs))
  let c1esr = real(zs)
  let dsh = 1e15*imag(y11 + y21)/w
  let dshg = 1e6*real(y11 + y21)
  set dshg = "$&dshg"
  let y21g = real(y21)
  set y21g = "$&y21g"
  set c2ff = "$&c2ff"
  set c2esr = "$&c2esr"
  set c1ff = "$&c1ff"
  set c1esr = "$&c1esr"
  set dsh = "$&dsh"
  let y21i = imag(y21)
  set y21i = "$&y21i"
* pass 2 with OUT of bank_c1 driven and D held
  alter vd1 acmag = 0
  alter vo1 acmag = 1
  ac lin 1 2.44e9 2.44e9
  let w = 2*pi*2.44e9
  let y22 = -i(vo1)
  let osh = 1e15*(imag(y22) + $y21i)/w
  let oshg = 1e6*(real(y22) + $y21g)
* scripts/c1_table.py reads these names
  echo "c2_code{$cs}_ff = $c2ff"
  echo "c2_code{$cs}_esr_ohm = $c2esr"
  echo "c1_code{$cs}_ff = $c1ff"
  echo "c1_code{$cs}_esr_ohm = $c1esr"
  echo "c1_code{$cs}_dsh_ff = $dsh"
  echo "c1_code{$cs}_osh_ff = $&osh"
  echo "c1_code{$cs}_dsh_us = $dshg"
  echo "c1_code{$cs}_osh_us = $&oshg"
end
.endc
.end
