fit_det_load: the detector's input admittance at OUT, running and idle between reads
.include benches/levels.inc

Vdd vdd 0 {vdd}
Vin in 0 dc 0 ac 1
Vcm vcm0 0 {vcm}
Rcm vcm0 vcm 1k
Vref vref0 0 {vcm + vref_m8}
Rref vref0 vref 1k
Ven en 0 {vdd}
Vrst rst 0 0
Vclk clk 0 0

Xd vdd 0 in vcm vref en rst detp detn det
Xc vdd 0 clk detp detn out cmp

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let y = -i(vin)
let ydet_g = real(y)
let ydet_b = imag(y)
echo "ydet_g = $&ydet_g"
echo "ydet_b = $&ydet_b"
.endc
.end
