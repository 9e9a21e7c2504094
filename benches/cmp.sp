StrongARM comparator driven by the detector, 50 MHz strobe
.include benches/levels.inc
.csparam vcm={vcm}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* REFERENCES AND CONTROLS
Vcm vcm0 0 {vcm}
Rcm vcm0 vcm 1k
* VREF segment times, the levels set in the control block
Vref vref0 0 pwl(0 {vcm} 95n {vcm} 95.1n {vcm} 195n {vcm} 195.1n {vcm}
+ 295n {vcm} 295.1n {vcm} 395n {vcm} 395.1n {vcm} 500n {vcm})
Rref vref0 vref 1k
Ven en0 0 {vdd}
Ren en0 en 100
Vrst rst0 0 0
Rrst rst0 rst 100
Vin in0 0 0
Rin in0 in 50
Vclk clk0 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
Rclk clk0 clk 100

Xd vdd 0 in vcm vref en rst detp detn det
Xc vddc 0 clk detp detn out cmp

.control
set num_threads=1
save v(clk) v(detp) v(detn) v(out) v(xc.x) v(xc.y) v(xc.o1) v(xc.o2) v(xc.s) i(vddc)

* NO-TONE LEVEL
* The replica runs at 1.5 times the main follower's current, so DETP - DETN is about 17 mV
* with VREF = VCM, and moves with the corner. It is measured first and the segments are
* set around it.
tran 10p 100n
let vd0 = v(detp) - v(detn)
meas tran off0 avg vd0 from=80n to=100n
set off0 = "$&off0"
let g = 0.99
let s0 = vcm + (off0 + 2e-3)/g
let s1 = vcm + (off0 - 0.5e-3)/g
let s2 = vcm + (off0 + 0.5e-3)/g
let s3 = vcm + (off0 - 2e-3)/g
alter @vref[pwl] = [ 0 $&s0 95n $&s0 95.1n $&s1 195n $&s1 195.1n $&s2 295n $&s2 295.1n $&s3 395n $&s3 395.1n $&s0 500n $&s0 ]

* SEGMENTS
* The inputs are -2, +0.5, -0.5, +2 and -2 mV. The last strobe of each segment, 95 ns after
* its step, is the judged one.
tran 10p 500n
let vh = 0.9
let vd = v(detp) - v(detn)
meas tran d1 find vd at=189.9n
meas tran d2 find vd at=289.9n
meas tran d3 find vd at=389.9n
meas tran d4 find vd at=489.9n
* decisions, read while CLK is high
meas tran o1 find v(out) at=199n
meas tran o2 find v(out) at=299n
meas tran o3 find v(out) at=399n
meas tran o4 find v(out) at=499n
let ok_count = (o1 gt vh) + (o2 lt vh) + (o3 gt vh) + (o4 lt vh)

* DECISION TIME
* CLK rise to the winning StrongARM output (X) through 0.9 V, at +0.5 mV
meas tran tclk when v(clk)=$&vh rise=1 from=189n
let tx = 0
meas tran tx when v(xc.x)=$&vh fall=1 from=189n to=199n
if tx > 0
  let t_dec_ns = (tx - tclk)*1e9
  echo "t_dec_ns = $&t_dec_ns"
end
* X to OUT at the first flip to high in the +0.5 mV segment. An offset above 0.5 mV
* under mismatch can leave OUT low there, and then there is no figure.
let tox = 0
meas tran tox when v(out)=$&vh rise=1 from=100n
if tox > 0
  meas tran txf when v(xc.x)=$&vh fall=last from=100n to=$&tox
  let t_sr_ns = (tox - txf)*1e9
  echo "t_sr_ns = $&t_sr_ns"
end

* KICKBACK
* largest move of DETP, and of DETP - DETN, in the 5 ns after the judged +0.5 mV strobe
meas tran pre find v(detp) at=189.9n
let dp = abs(v(detp) - pre)
meas tran kick max dp from=189.9n to=194.9n
let kick_mv = kick*1e3
let dd = abs(vd - d1)
meas tran kickd max dd from=189.9n to=194.9n
let kick_diff_mv = kickd*1e3

* PREAMPLIFIER
* gain and input-referred offset from its outputs before the +-2 mV strobes
let od = v(xc.o2) - v(xc.o1)
meas tran od3 find od at=389.9n
meas tran od4 find od at=489.9n
let pre_gain = (od3 - od4)/(d3 - d4)
let pre_offset_mv = 1e3*((od3 + od4)/2/pre_gain - (d3 + d4)/2)

let idd = -i(vddc)
meas tran icmp avg idd from=100n to=500n
let icmp_ua = icmp*1e6
let notone_mv = $off0*1e3
let vin_p05_mv = d1*1e3
let vin_m05_mv = d2*1e3
let vin_p2_mv = d3*1e3
let vin_m2_mv = d4*1e3
echo "pre_gain = $&pre_gain"
echo "pre_offset_mv = $&pre_offset_mv"
echo "notone_mv = $&notone_mv"
echo "vin_p05_mv = $&vin_p05_mv"
echo "vin_m05_mv = $&vin_m05_mv"
echo "vin_p2_mv = $&vin_p2_mv"
echo "vin_m2_mv = $&vin_m2_mv"
echo "ok_count = $&ok_count"
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "icmp_ua = $&icmp_ua"
.endc
.end
