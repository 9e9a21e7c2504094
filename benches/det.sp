det: calibration detector at the PA output, loaded by cmp
* A 2.44 GHz tone from a 50 ohm source into 50 ohm at IN, with 1 pF of MIM standing in for
* the C2 bank. The tone amplitude at IN is set from an AC solve of this very network.
* Runs: no tone (VREF = VCM), then the -8, -6 and -4 dBm tones, each with VREF at its
* committed level. Each run: EN high from the start, RST high for 20 ns, then acquisition.
.param vcm=1.6
.param trst=10n

Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vs src 0 dc 0 ac 1 sin(0 0 2.44g)
Rs src in 50
Rl in 0 50
* stand-in for the C2 bank at OUT
XCb in 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vcm vcm0 0 {vcm}
Rcm vcm0 vcm 1k
Vref vref0 0 {vcm}
Rref vref0 vref 1k
Ven en0 0 {vdd}
Ren en0 en 100
Vrst rst0 0 pulse(0 {vdd} {trst} 50p 50p 20n 1)
Rrst rst0 rst 100
* cmp as the load; its clock stays low (reset), the preamplifier runs
Vclk clk0 0 0
Rclk clk0 clk 100
Xd vdd 0 in vcm vref en rst detp detn det
Xc vddc 0 clk detp detn out cmp

.control
set num_threads=1
save v(in) v(xd.g) v(detp) v(detn) i(vdd) i(vddc)
* target tone amplitudes at IN (V) for -8, -6, -4 dBm into 50 ohm
set a8 = 0.1259
set a6 = 0.1585
set a4 = 0.1995
* Committed references VREF - VCM (V) for -8, -6, -4 dBm, derived once at tt without mismatch
* (vref_*_mv below) and used unchanged at every corner and sample: the detector's drift over
* corners shows as a moved flip point (flip_*_db) instead of being calibrated away.
set dv8 = 0.032519
set dv6 = 0.048313
set dv4 = 0.070340
set vcm = 1.6
* --- tone gain from the source to IN at 2.44 GHz (linear; detector and load included) ---
ac lin 1 2.44e9 2.44e9
let gin = mag(v(in))
set gin = "$&gin"
* Every run: RST 10 to 30 ns; final values are averages over the last 12 LO cycles
* (125.08 to 130 ns); recovery and acquisition times count from the RST fall (30 ns).

* --- run 0: no tone, VREF = VCM ---
tran 10p 130n
meas tran p0 avg v(detp) from=125.08n to=130n
meas tran n0 avg v(detn) from=125.08n to=130n
let nlo = n0 - 0.5e-3
meas tran trec when v(detn)=$&nlo cross=last
set p0 = "$&p0"
set n0 = "$&n0"
set trec = "$&trec"

* --- run m8: -8 dBm tone, VREF at its committed level ---
let amp = $a8/$gin
alter @vs[sin] = [ 0 $&amp 2.44e9 ]
let vr = $vcm + $dv8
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
* DETP still carries a little LO ripple: acquisition is taken on its troughs, i.e. the time
* after which the trough stays within 0.5 mV of its final level (final mean - ripple/2)
let plo = p8 - rip8/2 - 0.5e-3
meas tran tacq when v(detp)=$&plo cross=last
* acquisition time constant: from 4 mV to 4/e mV below the final trough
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

* --- run m6 ---
let amp = $a6/$gin
alter @vs[sin] = [ 0 $&amp 2.44e9 ]
let vr = $vcm + $dv6
alter @vref[dc] = $&vr
tran 10p 130n
meas tran p6 avg v(detp) from=125.08n to=130n
meas tran n6 avg v(detn) from=125.08n to=130n
set p6 = "$&p6"
set n6 = "$&n6"

* --- run m4 ---
let amp = $a4/$gin
alter @vs[sin] = [ 0 $&amp 2.44e9 ]
let vr = $vcm + $dv4
alter @vref[dc] = $&vr
tran 10p 130n
meas tran p4 avg v(detp) from=125.08n to=130n
meas tran n4 avg v(detn) from=125.08n to=130n

* --- figures ---
* offset0_mv: DETP - DETN with no tone and VREF = VCM (the follower pair's offset; 0 at tt)
let in_m8_mv = $in8*500
let held_m8_mv = ($p8 - $p0)*1e3
let held_m6_mv = ($p6 - $p0)*1e3
let held_m4_mv = (p4 - $p0)*1e3
* slope: held DETP against tone amplitude at IN, secant from -8 to -6 dBm (mV/mV)
let slope = ($p6 - $p8)/($a6 - $a8)
let slope46 = (p4 - $p6)/($a4 - $a6)
* replica gain dDETN/dVREF
let grep = ($n8 - $n0)/$dv8
* references that put DETN exactly on the held DETP at this corner (tt: the committed ones)
let vref_m8_mv = ($dv8 + ($p8 - $n8)/grep)*1e3
let vref_m6_mv = ($dv6 + ($p6 - $n6)/grep)*1e3
let vref_m4_mv = ($dv4 + (p4 - n4)/grep)*1e3
* flip points with the committed references: amplitude where DETP crosses DETN, in dB
let af8 = $a8 - ($p8 - $n8)/slope
let af6 = $a6 - ($p6 - $n6)/slope46
let af4 = $a4 - (p4 - n4)/slope46
let flip_m8_db = 20*log10(af8/$a8)
let flip_m6_db = 20*log10(af6/$a6)
let flip_m4_db = 20*log10(af4/$a4)
let tau_ns = $tau*1e9
echo "tau_ns = $&tau_ns"
let acq_ns = ($tacq - 30e-9)*1e9
let reset_ns = ($trec - 30e-9)*1e9
let ripple_mv = $rip8*1e3
let idet_ua = $idet*1e6
let icmp_ua = $icmp*1e6
echo "gin = $gin"
echo "in_m8_mv = $&in_m8_mv"
echo "coupling = $coupling"
let offset0_mv = ($p0 - $n0)*1e3
echo "offset0_mv = $&offset0_mv"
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
