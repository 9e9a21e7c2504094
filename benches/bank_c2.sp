bank_c2 capacitance at every code, AC at 2.44 GHz
.include benches/codes.inc
.func bit(c, b) {floor(c/pow(2,b)) - 2*floor(c/pow(2,b+1))}

VDD vdd 0 {vdd}
VD d0 0 dc {vdd/2} ac 1
RD d0 d 50
XC1 vdd 0 d out b14 b13 b12 b11 b10 bank_c1
VB14 b14 0 {vdd*bit(c1_full,4)}
VB13 b13 0 {vdd*bit(c1_full,3)}
VB12 b12 0 {vdd*bit(c1_full,2)}
VB11 b11 0 {vdd*bit(c1_full,1)}
VB10 b10 0 {vdd*bit(c1_full,0)}
RLOAD out 0 50

* detector load at OUT (coupling cap in series with the follower gate, with its bottom plate)
XCDET out 0 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2

* bank under test, its current read by V2O
V2O out o2 0
XC2 vdd 0 o2 b24 b23 b22 b21 b20 bank_c2
VB24 b24 0 dc 0
VB23 b23 0 dc 0
VB22 b22 0 dc 0
VB21 b21 0 dc 0
VB20 b20 0 dc 0

.control
set num_threads=1
save vdd out i(v2o)
op
let vddv = v(vdd)
set vddv = "$&vddv"
set cprev = -1e9
set minstep = 1e9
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
  ac lin 1 2.44e9 2.44e9
  let y = i(v2o)/v(out)
  let cff = 1e15*imag(y)/(2*pi*2.44e9)
  let step = cff - $cprev
  let least = (step lt $minstep) * step + (step ge $minstep) * $minstep
  set minstep = "$&least"
  set cprev = "$&cff"
  echo "c2_code{$cs}_ff = $cprev"
  if $cs = 00
    set cfirst = "$cprev"
  end
  destroy
end
* smallest step over the mean step, 1 for an exact binary bank and below 0 if not monotonic
let lsb = ($cprev - $cfirst)/31
let step_lsb = $minstep/lsb
echo "c2_min_ff = $cfirst"
echo "c2_max_ff = $cprev"
echo "step_lsb = $&step_lsb"
.endc
.end
