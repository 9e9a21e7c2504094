Start-up of the detector's sink bias, det loaded by cmp
.include benches/levels.inc
.param tramp=10u
.csparam vsup={vdd}
.csparam vcmdc={vcm}
.csparam tramp={tramp}

* SUPPLIES
* the supply ramp from zero, with EN and the references following it
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vddc vddc 0 pwl(0 0 {tramp} {vdd})

* NO TONE
* 50 ohm source into 50 ohm, with 1 pF of MIM for the C2 bank
Vs src 0 0
Rs src in 50
Rl in 0 50
XCb in 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* REFERENCES AND CONTROLS
Vcm vcm0 0 pwl(0 0 {tramp} {vcm})
Rcm vcm0 vcm 1k
Vref vref0 0 pwl(0 0 {tramp} {vcm})
Rref vref0 vref 1k
Ven en0 0 pwl(0 0 {tramp} {vdd})
Ren en0 en 100
Vrst rst0 0 0
Rrst rst0 rst 100
* cmp held in reset as the load, its preamplifier running
Vclk clk0 0 0
Rclk clk0 clk 100

Xd vdd 0 in vcm vref en rst detp detn det
Xc vddc 0 clk detp detn out cmp

* The loop starts at zero current, with no gate drive on the mirror or the sinks and the
* start-up device off. These are also the states of a zero supply and of EN low, so every run
* starts from them.
.ic v(xd.a)=0 v(xd.nb)=0 v(xd.su)=0

.control
set num_threads=1
save v(vdd) v(en) @m.xd.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xd.xms1a.msky130_fd_pr__nfet_01v8[id] @m.xd.xmst.msky130_fd_pr__nfet_01v8[id]

* Each start is timed from the supply or EN reaching its value to the sink current's
* last exit from 10% around its value 2 us later. A band is used, not a 90% crossing, so
* that an overshoot counts.

* SUPPLY RAMP
tran 1n 12u
let isink = @m.xd.xms1a.msky130_fd_pr__nfet_01v8[id]
let istart = @m.xd.xmst.msky130_fd_pr__nfet_01v8[id]
meas tran ir avg isink from=11.9u to=12u
meas tran sr avg istart from=11.9u to=12u
let band = abs(isink/ir - 1)
meas tran tsetr when band=0.1 cross=last
meas tran pkr max isink
set ir = "$&ir"
set sr = "$&sr"
set tsetr = "$&tsetr"
set pkr = "$&pkr"

* EN RISING, SUPPLY UP
alter @vdd[pwl] = [ 0 $&vsup 1 $&vsup ]
alter @vddc[pwl] = [ 0 $&vsup 1 $&vsup ]
alter @vcm[pwl] = [ 0 $&vcmdc 1 $&vcmdc ]
alter @vref[pwl] = [ 0 $&vcmdc 1 $&vcmdc ]
alter @ven[pwl] = [ 0 0 100n 0 100.1n $&vsup 1 $&vsup ]
tran 1n 2.1u
let isink = @m.xd.xms1a.msky130_fd_pr__nfet_01v8[id]
let istart = @m.xd.xmst.msky130_fd_pr__nfet_01v8[id]
meas tran ie avg isink from=2u to=2.1u
meas tran se avg istart from=2u to=2.1u
let ven90 = 0.999*vsup
meas tran ten when v(en)=ven90 rise=1
let band = abs(isink/ie - 1)
meas tran tsete when band=0.1 cross=last
meas tran pke max isink
set ie = "$&ie"
set se = "$&se"
set ten = "$&ten"
set tsete = "$&tsete"
set pke = "$&pke"

* ZERO CURRENT, EN HIGH
alter @ven[pwl] = [ 0 $&vsup 1 $&vsup ]
tran 1n 2u
let isink = @m.xd.xms1a.msky130_fd_pr__nfet_01v8[id]
let istart = @m.xd.xmst.msky130_fd_pr__nfet_01v8[id]
meas tran iz avg isink from=1.9u to=2u
meas tran sz avg istart from=1.9u to=2u
meas tran speak max istart from=0 to=1u
let imirror = abs(@m.xd.xmp1.msky130_fd_pr__pfet_01v8[id])
meas tran im0 find imirror at=0
let band = abs(isink/iz - 1)
meas tran tsetz when band=0.1 cross=last
meas tran pkz max isink

* FIGURES
let ramp_ns = ($tsetr - tramp)*1e9
let en_ns = ($tsete - $ten)*1e9
let zero_ns = tsetz*1e9
let startup_ns = ramp_ns
if en_ns > startup_ns
  let startup_ns = en_ns
end
if zero_ns > startup_ns
  let startup_ns = zero_ns
end
let isink_ua = $ir*1e6
if $ie*1e6 < isink_ua
  let isink_ua = $ie*1e6
end
if iz*1e6 < isink_ua
  let isink_ua = iz*1e6
end
let istart_na = $sr*1e9
if $se*1e9 > istart_na
  let istart_na = $se*1e9
end
if sz*1e9 > istart_na
  let istart_na = sz*1e9
end
let isink_ramp_ua = $ir*1e6
let isink_en_ua = $ie*1e6
let isink_zero_ua = iz*1e6
let istart_peak_ua = speak*1e6
let imirror_zero_na = im0*1e9
let overshoot_pct = ($pkr/$ir - 1)*100
if ($pke/$ie - 1)*100 > overshoot_pct
  let overshoot_pct = ($pke/$ie - 1)*100
end
if (pkz/iz - 1)*100 > overshoot_pct
  let overshoot_pct = (pkz/iz - 1)*100
end
echo "startup_ns = $&startup_ns"
echo "ramp_ns = $&ramp_ns"
echo "en_ns = $&en_ns"
echo "zero_ns = $&zero_ns"
echo "isink_ua = $&isink_ua"
echo "isink_ramp_ua = $&isink_ramp_ua"
echo "isink_en_ua = $&isink_en_ua"
echo "isink_zero_ua = $&isink_zero_ua"
echo "overshoot_pct = $&overshoot_pct"
echo "istart_na = $&istart_na"
echo "istart_peak_ua = $&istart_peak_ua"
echo "imirror_zero_na = $&imirror_zero_na"
.endc
.end
