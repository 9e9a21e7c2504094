Tank network, R' and tuning at D at 2.44 GHz with both banks, the coil and the C1 table's codes

VDD vdd 0 {vdd}
* 0.8 V at D is about the full-power amplitude
VD d 0 dc {vdd/2} ac 0.8
* coil, an ideal L and R outside the drawn core (the kit has no inductor)
VLC d dl 0
LCOIL dl dr 6.4n
RCOIL dr vm 8.2
XCBP vm 0 sky130_fd_pr__cap_mim_m3_1 w=123 l=123
* stand-ins for the push-pull stage and its wiring at D (130 fF) and the detector's load at OUT
* (140 fF), and the instrument's ideal 50 ohm load
XCPAR d 0 sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
XCDET out 0 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
RLOAD out 0 50
* banks, with 0 V sources at their pins to read the power that each one takes
V1D d d1 0
V1O out o1 0
V2O out o2 0
XC1 vdd 0 d1 o1 b14 b13 b12 b11 b10 bank_c1
XC2 vdd 0 o2 b24 b23 b22 b21 b20 bank_c2
VB24 b24 0 dc 0
VB23 b23 0 dc 0
VB22 b22 0 dc 0
VB21 b21 0 dc 0
VB20 b20 0 dc 0
VB14 b14 0 dc 0
VB13 b13 0 dc 0
VB12 b12 0 dc 0
VB11 b11 0 dc 0
VB10 b10 0 dc 0

.control
set num_threads=1
save vdd d out i(vd) i(vlc) i(v1d) i(v1o) i(v2o)
op
let vddv = v(vdd)
set vddv = "$&vddv"
* each entry is 100 x C2 code + C1 code, from the C1 table's entries for C_par = 130 fF
foreach pair 0028 1512 3107
  let pv = $pair
  let c2code = floor(pv/100)
  let c1code = pv - 100*c2code
  set c2s = "$&c2code"
  set c1s = "$&c1code"
  let b0 = (c2code - 2*floor(c2code/2)) * $vddv
  let b1 = (floor(c2code/2) - 2*floor(c2code/4)) * $vddv
  let b2 = (floor(c2code/4) - 2*floor(c2code/8)) * $vddv
  let b3 = (floor(c2code/8) - 2*floor(c2code/16)) * $vddv
  let b4 = floor(c2code/16) * $vddv
  alter vb20 dc = $&b0
  alter vb21 dc = $&b1
  alter vb22 dc = $&b2
  alter vb23 dc = $&b3
  alter vb24 dc = $&b4
  let b0 = (c1code - 2*floor(c1code/2)) * $vddv
  let b1 = (floor(c1code/2) - 2*floor(c1code/4)) * $vddv
  let b2 = (floor(c1code/4) - 2*floor(c1code/8)) * $vddv
  let b3 = (floor(c1code/8) - 2*floor(c1code/16)) * $vddv
  let b4 = floor(c1code/16) * $vddv
  alter vb10 dc = $&b0
  alter vb11 dc = $&b1
  alter vb12 dc = $&b2
  alter vb13 dc = $&b3
  alter vb14 dc = $&b4
  ac lin 1 2.44e9 2.44e9
  let ytot = -i(vd)/v(d)
  let ycoil = i(vlc)/v(d)
  let yload = ytot - ycoil
* R' that the stage drives, and the whole tank with the coil's loss
  let rp = 1/real(yload)
  let rd = real(1/ytot)
  let ph = 180/pi*cph(1/ytot)
  let g = abs(v(out)/v(d))
  let pout = 10*log10(abs(v(out))^2/(2*50)/1e-3)
* bank losses in uW at 0.8 V on D
  let pc1 = 1e6*0.5*real(v(d)*conj(i(v1d)) + v(out)*conj(i(v1o)))
  let pc2 = 1e6*0.5*real(v(out)*conj(i(v2o)))
  echo "c1_code_at_c2_{$c2s} = $c1s"
  echo "rp_c2_{$c2s}_ohm = $&rp"
  echo "rd_c2_{$c2s}_ohm = $&rd"
  echo "phase_c2_{$c2s}_deg = $&ph"
  echo "gain_c2_{$c2s} = $&g"
  echo "pout_c2_{$c2s}_dbm = $&pout"
  echo "loss_c1_c2_{$c2s}_uw = $&pc1"
  echo "loss_c2_c2_{$c2s}_uw = $&pc2"
  if $c2s = 0
    set p0 = "$&pout"
  end
  if $c2s = 31
    let span = $p0 - pout
    echo "span_db = $&span"
  end
end
.endc
.end
