pa_stage with lo_buf and both bias DACs into the full-power network
.include benches/levels.inc
.param flo=2.44e9 tlo={1/flo} ncode={nb_default} pcode={pb_default}

vpa vdda 0 {vdd}
vbuf vddb 0 {vdd}
vdac vddd 0 {vdd}

* LO through 50 ohm
vlo los 0 PULSE(0 {vdd} 0 50p 50p {0.5*tlo-50p} {tlo})
rlo los lo 50
ven ens 0 PWL(0 0 2n 0 2.05n {vdd})
ren ens en 50

* DAC codes, static logic levels through 1 kOhm
vnb3 nb3s 0 {vdd*floor(ncode/8)}
vnb2 nb2s 0 {vdd*(floor(ncode/4)-2*floor(ncode/8))}
vnb1 nb1s 0 {vdd*(floor(ncode/2)-2*floor(ncode/4))}
vnb0 nb0s 0 {vdd*(ncode-2*floor(ncode/2))}
rnb3 nb3s nb3 1k
rnb2 nb2s nb2 1k
rnb1 nb1s nb1 1k
rnb0 nb0s nb0 1k
vpb3 pb3s 0 {vdd*floor(pcode/8)}
vpb2 pb2s 0 {vdd*(floor(pcode/4)-2*floor(pcode/8))}
vpb1 pb1s 0 {vdd*(floor(pcode/2)-2*floor(pcode/4))}
vpb0 pb0s 0 {vdd*(pcode-2*floor(pcode/2))}
rpb3 pb3s pb3 1k
rpb2 pb2s pb2 1k
rpb1 pb1s pb1 1k
rpb0 pb0s pb0 1k

xbuf vddb 0 lo en inn inp lo_buf
xdn vddd 0 vddd 0 nb3 nb2 nb1 nb0 vbn bias_dac
xdp vddd 0 0 vddd pb3 pb2 pb1 pb0 vbp bias_dac
xs vdda 0 inn inp en vbn vbp d pa_stage

* coil model (outside the drawn core) and the VM bypass
lcoil d dl 6.4n
rcoil dl vm 8.2
xcbp vm 0 sky130_fd_pr__cap_mim_m3_1 w=123 l=123
* VM divider, 2 x 108 kOhm (8 uA)
xrvh vddd vm 0 sky130_fd_pr__res_high_po_0p35 l=100
xrvl vm 0 0 sky130_fd_pr__res_high_po_0p35 l=100
* full-power network (C1 from D to OUT with its top plate on D, C2 from OUT to VSS, 50 ohm load)
xc1 d out sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xc2 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.45 l=22.45
Cwc1 out 0 14f  $ estimated wire load (C1 bottom plate, 2% of 0.68 pF)
rload out 0 50

.control
set num_threads=1
save v(out) v(d) v(vm) v(inn) v(inp) v(en) v(vdda) v(xs.gn) v(xs.gp) v(xs.enb) v(vbn) v(vbp) i(vpa) i(vbuf) i(vdac)
tran 2p 233.2n 0 10p
linearize v(inn) v(inp) v(vbn) v(vbp) v(out) v(d) v(vm) v(xs.gn) v(xs.gp) v(xs.enb) v(en) v(vdda) i(vpa) i(vbuf) i(vdac)
let dt = 2p
let tlo = 1/2.44e9
let n40 = floor(40*tlo/dt + 0.5)
let nend = length(time) - 1
let a2 = nend - n40
let a1 = a2 - n40
let w0 = 2*pi*2.44e9
* two windows of 40 LO cycles, 2 the last and 1 the one before it
let t2 = time[a2,nend-1]
let vo2 = v(out)[a2,nend-1]
let c2 = mean(vo2*cos(w0*t2))
let s2 = mean(vo2*sin(w0*t2))
let pout2 = 2*(c2*c2 + s2*s2)/50
let t1 = time[a1,a2-1]
let vo1 = v(out)[a1,a2-1]
let c1 = mean(vo1*cos(w0*t1))
let s1 = mean(vo1*sin(w0*t1))
let pout1 = 2*(c1*c1 + s1*s1)/50
let c2h = mean(vo2*cos(2*w0*t2))
let s2h = mean(vo2*sin(2*w0*t2))
let c3h = mean(vo2*cos(3*w0*t2))
let s3h = mean(vo2*sin(3*w0*t2))
let pout_dbm = 10*log10(pout2/1e-3)
let h2_dbc = 10*log10((c2h*c2h + s2h*s2h)/(c2*c2 + s2*s2))
let h3_dbc = 10*log10((c3h*c3h + s3h*s3h)/(c2*c2 + s2*s2))
let drift_db = abs(10*log10(pout2/pout1))
let pstage_mw = -mean(i(vpa)[a2,nend-1])*v(vdda)[nend]*1e3
let pbuf_mw = -mean(i(vbuf)[a2,nend-1])*v(vdda)[nend]*1e3
let pdac_mw = -mean(i(vdac)[a2,nend-1])*v(vdda)[nend]*1e3
let eff_pct = 100*pout2*1e3/pstage_mw
let dw = v(d)[a2,nend-1]
let d_min_v = vecmin(dw)
let d_max_v = vecmax(dw)
let d_top_v = v(vdda)[nend] - d_max_v
let vm_v = mean(v(vm)[a2,nend-1])
let gn = v(xs.gn)
let gp = v(xs.gp)
let dd = v(d)
let va = v(vdda)
let ee = v(en)
let eb = v(xs.enb)
let s1a = vecmax(abs(dd - gn))
let s1b = vecmax(abs(gn))
let s1c = vecmax(abs(dd))
let s2a = vecmax(abs(va - gp))
let s2b = vecmax(abs(gp - dd))
let s2c = vecmax(abs(va - dd))
let s3a = vecmax(abs(eb - gn))
let s3b = vecmax(abs(eb))
let s4a = vecmax(abs(ee - gp))
let s4b = vecmax(abs(ee - va))
let sall = vector(10)
let sall[0] = s1a
let sall[1] = s1b
let sall[2] = s1c
let sall[3] = s2a
let sall[4] = s2b
let sall[5] = s2c
let sall[6] = s3a
let sall[7] = s3b
let sall[8] = s4a
let sall[9] = s4b
let vstress_v = vecmax(sall)
let sw = vector(4)
let sw[0] = vecmax(abs(dd[a2,nend-1] - gn[a2,nend-1]))
let sw[1] = vecmax(abs(gp[a2,nend-1] - dd[a2,nend-1]))
let sw[2] = vecmax(abs(va[a2,nend-1] - dd[a2,nend-1]))
let sw[3] = vecmax(abs(dd[a2,nend-1]))
let vstress_run_v = vecmax(sw)
let gn_lo = vecmin(gn[a2,nend-1])
let gn_hi = vecmax(gn[a2,nend-1])
let gp_lo = vecmin(gp[a2,nend-1])
let gp_hi = vecmax(gp[a2,nend-1])
* EN restart in 10-cycle windows from the EN edge at 2 ns. en_settle_ns is the end of the
* last window more than 1 dB from the final level.
let nw = floor(10*tlo/dt + 0.5)
let ia = floor(2n/dt)
let en_settle_ns = 0
while ia + nw < a2
  let tw = time[ia,ia+nw-1]
  let vw = v(out)[ia,ia+nw-1]
  let cw = mean(vw*cos(w0*tw))
  let sw2 = mean(vw*sin(w0*tw))
  let ew = abs(10*log10((cw*cw+sw2*sw2)/(c2*c2+s2*s2)))
  if ew > 1
    let en_settle_ns = (time[ia+nw-1] - 2n)*1e9
  end
  let ia = ia + nw
end
let inn_lo_v = vecmin(v(inn)[a2,nend-1])
let inn_hi_v = vecmax(v(inn)[a2,nend-1])
let inp_lo_v = vecmin(v(inp)[a2,nend-1])
let inp_hi_v = vecmax(v(inp)[a2,nend-1])
let vbn_v = mean(v(vbn)[a2,nend-1])
let vbp_v = mean(v(vbp)[a2,nend-1])
echo "pout_dbm = $&pout_dbm"
echo "pstage_mw = $&pstage_mw"
echo "eff_pct = $&eff_pct"
echo "pbuf_mw = $&pbuf_mw"
echo "pdac_mw = $&pdac_mw"
echo "h2_dbc = $&h2_dbc"
echo "h3_dbc = $&h3_dbc"
echo "drift_db = $&drift_db"
echo "d_min_v = $&d_min_v"
echo "d_top_v = $&d_top_v"
echo "vm_v = $&vm_v"
echo "inn_lo_v = $&inn_lo_v"
echo "inn_hi_v = $&inn_hi_v"
echo "inp_lo_v = $&inp_lo_v"
echo "inp_hi_v = $&inp_hi_v"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "en_settle_ns = $&en_settle_ns"
echo "vstress_v = $&vstress_v"
echo "vstress_run_v = $&vstress_run_v"
echo "gn_lo_v = $&gn_lo"
echo "gn_hi_v = $&gn_hi"
echo "gp_lo_v = $&gp_lo"
echo "gp_hi_v = $&gp_hi"
.endc
.end
