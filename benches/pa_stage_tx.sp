pa_stage alone into the full-power network, LO drives and DAC biases through their source impedances
.param flo=2.44e9 tlo={1/flo}

vpa vdda 0 {vdd}

* LO drives, rail to rail with 50 ps edges, through the on-resistance of lo_buf's last stages
vdn dn 0 PULSE(0 {vdd} 0 50p 50p {0.5*tlo-50p} {tlo})
rdn dn inn 240
vdp dp 0 PULSE(0 {vdd} 0 50p 50p {0.5*tlo-50p} {tlo})
rdp dp inp 60
ven ens 0 PWL(0 0 2n 0 2.05n {vdd})
ren ens en 50

* biases at the DACs' default-code outputs for this corner (corner parameters vbn and vbp),
* through the string's output resistance
vbn bns 0 {vbn}
rbn bns vbn 10k
vbp bps 0 {vbp}
rbp bps vbp 10k

xs vdda 0 inn inp en vbn vbp d pa_stage

* coil model (outside the drawn core) and the VM bypass
lcoil d dl 6.4n
rcoil dl vm 8.2
xcbp vm 0 sky130_fd_pr__cap_mim_m3_1 w=123 l=123
* VM divider, 2 x 108 kOhm
xrvh vdda vm 0 sky130_fd_pr__res_high_po_0p35 l=100
xrvl vm 0 0 sky130_fd_pr__res_high_po_0p35 l=100
* full-power network (C1 from D to OUT, C2 from OUT to VSS, 50 ohm load)
xc1 d out sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xc2 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.45 l=22.45
Cwc1 out 0 14f  $ estimated wire load (C1 bottom plate)
rload out 0 50

.control
set num_threads=1
save v(out) v(d) v(xs.gn) v(xs.gp) v(en) v(vdda) i(vpa)
tran 2p 233.2n 0 10p
linearize v(out) v(d) v(xs.gn) v(xs.gp) v(en) v(vdda) i(vpa)
let dt = 2p
let tlo = 1/2.44e9
let n40 = floor(40*tlo/dt + 0.5)
let nend = length(time) - 1
let a2 = nend - n40
let w0 = 2*pi*2.44e9

* last 40 LO cycles
let t2 = time[a2,nend-1]
let vo2 = v(out)[a2,nend-1]
let c2 = mean(vo2*cos(w0*t2))
let s2 = mean(vo2*sin(w0*t2))
let pout2 = 2*(c2*c2 + s2*s2)/50
let pout_dbm = 10*log10(pout2/1e-3)
let pstage_mw = -mean(i(vpa)[a2,nend-1])*v(vdda)[nend]*1e3
let eff_pct = 100*pout2*1e3/pstage_mw

* device stress over the whole run, EN edge included
let gn = v(xs.gn)
let gp = v(xs.gp)
let dd = v(d)
let va = v(vdda)
let sall = vector(6)
let sall[0] = vecmax(abs(dd - gn))
let sall[1] = vecmax(abs(gn))
let sall[2] = vecmax(abs(dd))
let sall[3] = vecmax(abs(va - gp))
let sall[4] = vecmax(abs(gp - dd))
let sall[5] = vecmax(abs(va - dd))
let vstress_v = vecmax(sall)
let d_min_v = vecmin(dd[a2,nend-1])
let vm_v = mean(v(d)[a2,nend-1])
echo "pout_dbm = $&pout_dbm"
echo "pstage_mw = $&pstage_mw"
echo "eff_pct = $&eff_pct"
echo "vstress_v = $&vstress_v"
echo "d_min_v = $&d_min_v"
echo "vm_v = $&vm_v"
.endc
.end
