Input-referred noise of the detection chain, .noise estimate
.include benches/levels.inc

* SUPPLIES
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* NO TONE
* IN through the 50 ohm load and the C2 stand-in
Rl in 0 25
XCb in 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* REFERENCES AND CONTROLS
Vcm vcm0 0 {vcm}
Rcm vcm0 vcm 1k
Vref vref0 0 dc {vcm} ac 1
Rref vref0 vref 1k
Ven en0 0 {vdd}
Ren en0 en 100
Vrst rst0 0 0
Rrst rst0 rst 100
* StrongARM in reset, its preamplifier running
Vclk clk0 0 0
Rclk clk0 clk 100

Xd vdd 0 in vcm vref en rst detp detn det
Xc vddc 0 clk detp detn out cmp

* Keep the sparse solver, because KLU gives wrong .noise results.
.option sparse

.control
set num_threads=1
* ngspice has no periodic noise analysis, so this is a small-signal estimate of a clocked
* circuit: the detector at its no-tone operating point, the StrongARM in reset, and the
* preamplifier's differential output referred to VREF by its low-frequency gain. Noise below
* 10 kHz is left to the offset, since a calibration lasts about 1.2 us.

* low-frequency gain from VREF to the preamplifier's output
ac lin 1 10k 10k
let gain0 = mag(v(xc.o2) - v(xc.o1))
set gain0 = "$&gain0"

noise v(xc.o2, xc.o1) vref dec 20 10k 20g 1
setplot noise2
let noise_estimate_uv = onoise_total/$gain0*1e6
* the poly resistors' share
let rsq = 0
let rsq = rsq + onoise_total_r.xc.xrb.x0.rbody^2
let rsq = rsq + onoise_total_r.xc.xrb.x0.rhead^2
let rsq = rsq + onoise_total_r.xc.xrl1.x0.rbody^2
let rsq = rsq + onoise_total_r.xc.xrl1.x0.rhead^2
let rsq = rsq + onoise_total_r.xc.xrl2.x0.rbody^2
let rsq = rsq + onoise_total_r.xc.xrl2.x0.rhead^2
let rsq = rsq + onoise_total_r.xd.xrs.x0.rbody^2
let rsq = rsq + onoise_total_r.xd.xrs.x0.rhead^2
let rsq = rsq + onoise_total_r.xd.xrg.x0.rbody^2
let rsq = rsq + onoise_total_r.xd.xrg.x0.rhead^2
let rsq = rsq + onoise_total_r.xd.xrr.x0.rbody^2
let rsq = rsq + onoise_total_r.xd.xrr.x0.rhead^2
let rsq = rsq + onoise_total_r.xd.xrf.x0.rbody^2
let rsq = rsq + onoise_total_r.xd.xrf.x0.rhead^2
let rsq = rsq + onoise_total_r.xd.xrfn.x0.rbody^2
let rsq = rsq + onoise_total_r.xd.xrfn.x0.rhead^2
let noise_poly_uv = sqrt(rsq)/$gain0*1e6
let chain_gain = $gain0
echo "noise_estimate_uv = $&noise_estimate_uv"
echo "noise_poly_uv = $&noise_poly_uv"
echo "chain_gain = $&chain_gain"
.endc
.end
