Start-up of both bias DACs' feed, pa_stage as load
.include benches/levels.inc
.param tramp=10u ncode={nb_default} pcode={pb_default}
.csparam vsup={vdd}
.csparam tramp={tramp}

* SUPPLIES
* the supply ramp from zero, with the codes and EN following it
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vpa vdda 0 pwl(0 0 {tramp} {vdd})

* STAGE AT IDLE, BIAS PATH CLOSED
rin vdd inp 50
rinn inn 0 50
ren vdd en 50
* D at VDD/2 through the coil's series resistance, as VM holds it
ed ds 0 vdd 0 0.5
rd ds d 8.2

* DAC CODES
enb3 nb3 0 vdd 0 {floor(ncode/8)}
enb2 nb2 0 vdd 0 {floor(ncode/4)-2*floor(ncode/8)}
enb1 nb1 0 vdd 0 {floor(ncode/2)-2*floor(ncode/4)}
enb0 nb0 0 vdd 0 {ncode-2*floor(ncode/2)}
epb3 pb3 0 vdd 0 {floor(pcode/8)}
epb2 pb2 0 vdd 0 {floor(pcode/4)-2*floor(pcode/8)}
epb1 pb1 0 vdd 0 {floor(pcode/2)-2*floor(pcode/4)}
epb0 pb0 0 vdd 0 {pcode-2*floor(pcode/2)}

xdn vdd 0 vdd 0 nb3 nb2 nb1 nb0 vbn bias_dac
xdp vdd 0 0 vdd pb3 pb2 pb1 pb0 vbp bias_dac
xs vdda 0 inn inp en vbn vbp d pa_stage

* Both loops start at zero current, with no gate drive on the pair or the mirrors and the
* start-up device off. These are also the states of a zero supply, so every run starts from them.
.ic v(xdn.a)=0 v(xdn.nb)=0 v(xdn.su)=0 v(xdp.a)=0 v(xdp.nb)=0 v(xdp.su)=0

.control
set num_threads=1
save v(vdd) v(vbn) v(vbp) @m.xdn.xmfp.msky130_fd_pr__pfet_01v8[id] @m.xdp.xmfn.msky130_fd_pr__nfet_01v8[id] @m.xdn.xmst.msky130_fd_pr__nfet_01v8[id] @m.xdp.xmst.msky130_fd_pr__nfet_01v8[id]

* Each start is timed from the supply reaching its value to the later of the two feed
* currents' last exit from 10% around its value 2 us later. A band is used, not a 90%
* crossing, so that an overshoot counts.

* SUPPLY RAMP
tran 1n 12u
let ifn = abs(@m.xdn.xmfp.msky130_fd_pr__pfet_01v8[id])
let ifp = abs(@m.xdp.xmfn.msky130_fd_pr__nfet_01v8[id])
let ist = abs(@m.xdn.xmst.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdp.xmst.msky130_fd_pr__nfet_01v8[id])
meas tran inr avg ifn from=11.9u to=12u
meas tran ipr avg ifp from=11.9u to=12u
meas tran sr avg ist from=11.9u to=12u
let bandn = abs(ifn/inr - 1)
let bandp = abs(ifp/ipr - 1)
meas tran tnr when bandn=0.1 cross=last
meas tran tpr when bandp=0.1 cross=last
set inr = "$&inr"
set ipr = "$&ipr"
set sr = "$&sr"
set tnr = "$&tnr"
set tpr = "$&tpr"

* SUPPLY STEP
* the supply rises in 1 ns, faster than the loop, with the codes and EN on it
alter @vdd[pwl] = [ 0 0 100n 0 101n $&vsup 1 $&vsup ]
alter @vpa[pwl] = [ 0 0 100n 0 101n $&vsup 1 $&vsup ]
tran 1n 2.1u
let ifn = abs(@m.xdn.xmfp.msky130_fd_pr__pfet_01v8[id])
let ifp = abs(@m.xdp.xmfn.msky130_fd_pr__nfet_01v8[id])
let ist = abs(@m.xdn.xmst.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdp.xmst.msky130_fd_pr__nfet_01v8[id])
meas tran ins avg ifn from=2u to=2.1u
meas tran ips avg ifp from=2u to=2.1u
meas tran ss avg ist from=2u to=2.1u
let bandn = abs(ifn/ins - 1)
let bandp = abs(ifp/ips - 1)
meas tran tns when bandn=0.1 cross=last
meas tran tps when bandp=0.1 cross=last
set ins = "$&ins"
set ips = "$&ips"
set ss = "$&ss"
set tns = "$&tns"
set tps = "$&tps"

* ZERO CURRENT, SUPPLY UP
alter @vdd[pwl] = [ 0 $&vsup 1 $&vsup ]
alter @vpa[pwl] = [ 0 $&vsup 1 $&vsup ]
tran 1n 2u
let ifn = abs(@m.xdn.xmfp.msky130_fd_pr__pfet_01v8[id])
let ifp = abs(@m.xdp.xmfn.msky130_fd_pr__nfet_01v8[id])
let ist = abs(@m.xdn.xmst.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdp.xmst.msky130_fd_pr__nfet_01v8[id])
meas tran inz avg ifn from=1.9u to=2u
meas tran ipz avg ifp from=1.9u to=2u
meas tran sz avg ist from=1.9u to=2u
meas tran speak max ist from=0 to=1u
meas tran in0 find ifn at=0
meas tran ip0 find ifp at=0
let bandn = abs(ifn/inz - 1)
let bandp = abs(ifp/ipz - 1)
meas tran tnz when bandn=0.1 cross=last
meas tran tpz when bandp=0.1 cross=last
meas tran vbn_v avg v(vbn) from=1.9u to=2u
meas tran vbp_v avg v(vbp) from=1.9u to=2u

* FIGURES
* each start's later loop, then the worst start
let ramp_ns = ($tnr - tramp)*1e9
if ($tpr - tramp)*1e9 > ramp_ns
  let ramp_ns = ($tpr - tramp)*1e9
end
let step_ns = ($tns - 101n)*1e9
if ($tps - 101n)*1e9 > step_ns
  let step_ns = ($tps - 101n)*1e9
end
let zero_ns = tnz*1e9
if tpz*1e9 > zero_ns
  let zero_ns = tpz*1e9
end
let startup_ns = ramp_ns
if step_ns > startup_ns
  let startup_ns = step_ns
end
if zero_ns > startup_ns
  let startup_ns = zero_ns
end

* settled feed currents, least and greatest of the six
let ifeed = vector(6)
let ifeed[0] = $inr
let ifeed[1] = $ipr
let ifeed[2] = $ins
let ifeed[3] = $ips
let ifeed[4] = inz
let ifeed[5] = ipz
let ifeed_ua = vecmin(ifeed)*1e6
let ifeed_max_ua = vecmax(ifeed)*1e6

let istart_na = $sr*1e9
if $ss*1e9 > istart_na
  let istart_na = $ss*1e9
end
if sz*1e9 > istart_na
  let istart_na = sz*1e9
end
let istart_peak_ua = speak*1e6
let ifeed_zero_na = in0*1e9
if ip0*1e9 > ifeed_zero_na
  let ifeed_zero_na = ip0*1e9
end
echo "startup_ns = $&startup_ns"
echo "ramp_ns = $&ramp_ns"
echo "step_ns = $&step_ns"
echo "zero_ns = $&zero_ns"
echo "ifeed_ua = $&ifeed_ua"
echo "ifeed_max_ua = $&ifeed_max_ua"
echo "istart_na = $&istart_na"
echo "istart_peak_ua = $&istart_peak_ua"
echo "ifeed_zero_na = $&ifeed_zero_na"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
.endc
.end
