Calibration detector at the PA output, loaded by cmp
.include benches/levels.inc
.csparam vcm={vcm}
.csparam dv8={vref_m8}
.csparam dv6={vref_m6}
.csparam dv4={vref_m4}
.csparam a8={tone_m8}
.csparam a6={tone_m6}
.csparam a4={tone_m4}
.param trst=10n

* SUPPLIES
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* TONE
* 50 ohm source into 50 ohm, with 1 pF of MIM for the C2 bank
Vs src 0 dc 0 ac 1 sin(0 0 2.44g)
Rs src in 50
Rl in 0 50
XCb in 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* REFERENCES AND CONTROLS
Vcm vcm0 0 {vcm}
Rcm vcm0 vcm 1k
Vref vref0 0 {vcm}
Rref vref0 vref 1k
Ven en0 0 {vdd}
Ren en0 en 100
Vrst rst0 0 pulse(0 {vdd} {trst} 50p 50p 20n 1)
Rrst rst0 rst 100
* cmp held in reset as the load, its preamplifier running
Vclk clk0 0 0
Rclk clk0 clk 100

Xd vdd 0 in vcm vref en rst detp detn det
Xc vddc 0 clk detp detn out cmp

.control
set num_threads=1
save v(in) v(xd.g) v(detp) v(detn) i(vdd) i(vddc)

* source-to-IN gain at 2.44 GHz
ac lin 1 2.44e9 2.44e9
let gin = mag(v(in))
set gin = "$&gin"

* Each run resets from 10 to 30 ns. Final values average the last 12 LO cycles, and
* recovery and acquisition count from the RST fall.

* no tone, VREF = VCM
tran 10p 130n
meas tran p0 avg v(detp) from=125.08n to=130n
meas tran n0 avg v(detn) from=125.08n to=130n
let nlo = n0 - 0.5e-3
meas tran trec when v(detn)=$&nlo cross=last
set p0 = "$&p0"
set n0 = "$&n0"
set trec = "$&trec"

* -8 dBm
let amp = a8/$gin
alter @vs[sin] = [ 0 $&amp 2.44e9 ]
let vr = vcm + dv8
alter @vref[dc] = $&vr
tran 10p 130n
meas tran p8 avg v(detp) from=125.08n to=130n
meas tran n8 avg v(detn) from=125.08n to=130n
meas tran in8 pp v(in) from=125.08n to=130n
meas tran g8 pp v(xd.g) from=125.08n to=130n
let coupling = g8/in8
set coupling = "$&coupling"
meas tran rip8 pp v(detp) from=125.08n to=130n
let idd = -i(vdd)
let iddc = -i(vddc)
meas tran idet avg idd from=125.08n to=130n
meas tran icmp avg iddc from=125.08n to=130n
* DETP keeps a little LO ripple, so acquisition is timed on its troughs
let plo = p8 - rip8/2 - 0.5e-3
meas tran tacq when v(detp)=$&plo cross=last
* time constant, from 4 mV to 4/e mV below the final trough
let pa = p8 - rip8/2 - 4e-3
let pb = p8 - rip8/2 - 4e-3/exp(1)
meas tran ta when v(detp)=$&pa cross=last
meas tran tb when v(detp)=$&pb cross=last
let tau = tb - ta
set tau = "$&tau"
set p8 = "$&p8"
set n8 = "$&n8"
set in8 = "$&in8"
set rip8 = "$&rip8"
set idet = "$&idet"
set icmp = "$&icmp"
set tacq = "$&tacq"

* -6 dBm
let amp = a6/$gin
alter @vs[sin] = [ 0 $&amp 2.44e9 ]
let vr = vcm + dv6
alter @vref[dc] = $&vr
tran 10p 130n
meas tran p6 avg v(detp) from=125.08n to=130n
meas tran n6 avg v(detn) from=125.08n to=130n
set p6 = "$&p6"
set n6 = "$&n6"

* -4 dBm
let amp = a4/$gin
alter @vs[sin] = [ 0 $&amp 2.44e9 ]
let vr = vcm + dv4
alter @vref[dc] = $&vr
tran 10p 130n
meas tran p4 avg v(detp) from=125.08n to=130n
meas tran n4 avg v(detn) from=125.08n to=130n

* FIGURES
let in_m8_mv = $in8*500
let held_m8_mv = ($p8 - $p0)*1e3
let held_m6_mv = ($p6 - $p0)*1e3
let held_m4_mv = (p4 - $p0)*1e3
* held DETP against tone amplitude at IN, secants
let slope = ($p6 - $p8)/(a6 - a8)
let slope46 = (p4 - $p6)/(a4 - a6)
let grep = ($n8 - $n0)/dv8
* The replica runs at 1.5 times the main follower's current, so DETP - DETN with no tone
* is about +17 mV at tt. It is not an offset, since the references carry it.
let notone_mv = ($p0 - $n0)*1e3
* references that put DETN on the held DETP at this corner
let vref_m8_mv = (dv8 + ($p8 - $n8)/grep)*1e3
let vref_m6_mv = (dv6 + ($p6 - $n6)/grep)*1e3
let vref_m4_mv = (dv4 + (p4 - n4)/grep)*1e3
* flip points with the committed references
let af8 = a8 - ($p8 - $n8)/slope
let af6 = a6 - ($p6 - $n6)/slope46
let af4 = a4 - (p4 - n4)/slope46
let flip_m8_db = 20*log10(af8/a8)
let flip_m6_db = 20*log10(af6/a6)
let flip_m4_db = 20*log10(af4/a4)
let tau_ns = $tau*1e9
let acq_ns = ($tacq - 30e-9)*1e9
let reset_ns = ($trec - 30e-9)*1e9
let ripple_mv = $rip8*1e3
let idet_ua = $idet*1e6
let icmp_ua = $icmp*1e6
echo "tau_ns = $&tau_ns"
echo "tone_m8_v = $&a8"
echo "tone_m6_v = $&a6"
echo "tone_m4_v = $&a4"
echo "gin = $gin"
echo "in_m8_mv = $&in_m8_mv"
echo "coupling = $coupling"
echo "notone_mv = $&notone_mv"
echo "held_m8_mv = $&held_m8_mv"
echo "held_m6_mv = $&held_m6_mv"
echo "held_m4_mv = $&held_m4_mv"
echo "slope = $&slope"
echo "replica_gain = $&grep"
echo "vref_m8_mv = $&vref_m8_mv"
echo "vref_m6_mv = $&vref_m6_mv"
echo "vref_m4_mv = $&vref_m4_mv"
echo "flip_m8_db = $&flip_m8_db"
echo "flip_m6_db = $&flip_m6_db"
echo "flip_m4_db = $&flip_m4_db"
echo "acq_ns = $&acq_ns"
echo "reset_ns = $&reset_ns"
echo "ripple_mv = $&ripple_mv"
echo "idet_ua = $&idet_ua"
echo "icmp_ua = $&icmp_ua"
.endc
.end
