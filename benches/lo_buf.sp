LO buffer driving pa_stage into the full-power network
.include benches/levels.inc
.param flo=2.44e9 tlo={1/flo} ncode={nb_default} pcode={pb_default}

vpa vdda 0 {vdd}
vbuf vddb 0 {vdd}
vdac vddd 0 {vdd}

* LO through 50 ohm, 40 ps edges
vlo los 0 PULSE(0 {vdd} 0 40p 40p {0.5*tlo-40p} {tlo})
rlo los lo 50
ven ens 0 PWL(0 0 2n 0 2.05n {vdd})
ren ens en 100

* DAC codes
vnb3 nb3 0 {vdd*floor(ncode/8)}
vnb2 nb2 0 {vdd*(floor(ncode/4)-2*floor(ncode/8))}
vnb1 nb1 0 {vdd*(floor(ncode/2)-2*floor(ncode/4))}
vnb0 nb0 0 {vdd*(ncode-2*floor(ncode/2))}
vpb3 pb3 0 {vdd*floor(pcode/8)}
vpb2 pb2 0 {vdd*(floor(pcode/4)-2*floor(pcode/8))}
vpb1 pb1 0 {vdd*(floor(pcode/2)-2*floor(pcode/4))}
vpb0 pb0 0 {vdd*(pcode-2*floor(pcode/2))}

xbuf vddb 0 lo en inn inp lo_buf
xdn vddd 0 vddd 0 nb3 nb2 nb1 nb0 vbn bias_dac
xdp vddd 0 0 vddd pb3 pb2 pb1 pb0 vbp bias_dac
xs vdda 0 inn inp en vbn vbp d pa_stage

* full-power network with the coil model, VM bypass and divider, 50 ohm load
lcoil d dl 6.4n
rcoil dl vm 8.2
xcbp vm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=17 m=17
xrvh vddd vm 0 sky130_fd_pr__res_high_po_0p35 l=70
xrvl vm 0 0 sky130_fd_pr__res_high_po_0p35 l=70
xc1 d out sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xc2 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.45 l=22.45
Cwc1 out 0 14f  $ estimated wire load
rload out 0 50

.control
set num_threads=1
save v(lo) v(inn) v(inp) v(xs.gn) v(xs.gp) v(d) v(vm) v(vdda) v(vbn) v(vbp) i(vbuf)
op
let vtn = @m.xs.xsn.xm.msky130_fd_pr__nfet_01v8[vth]
let vtp = abs(@m.xs.xsp.xm.msky130_fd_pr__pfet_01v8[vth])
let vdd_v = v(vdda)
let thp = vdd_v - vtp
let mid = vdd_v/2
set vtn_s = $&vtn
set vtp_s = $&vtp
set thn_s = $&vtn
set thp_s = $&thp
set mid_s = $&mid
set vdd_s = $&vdd_v
tran 2p 46n 0 4p
let vtn = $vtn_s
let vtp = $vtp_s
let vdd_v = $vdd_s

* LO reference edge, then both gates' threshold crossings of that edge
meas tran t0 when v(lo)=$mid_s rise=1 td=40n
let t0e = t0 - 20p
meas tran t_poff when v(xs.gp)=$thp_s rise=1 td=$&t0e
let t1e = t_poff - 100p
meas tran t_non when v(xs.gn)=$thn_s rise=1 td=$&t1e
meas tran t_noff when v(xs.gn)=$thn_s fall=1 td=$&t_non
let t2e = t_noff - 100p
meas tran t_pon when v(xs.gp)=$thp_s fall=1 td=$&t2e
meas tran t_poff2 when v(xs.gp)=$thp_s rise=1 td=$&t_pon
let tper = t_poff2 - t_poff

* buffer outputs at mid-rail
meas tran tn_r when v(inn)=$mid_s rise=1 td=$&t0e
meas tran tn_f when v(inn)=$mid_s fall=1 td=$&tn_r
meas tran tn_r2 when v(inn)=$mid_s rise=1 td=$&tn_f
meas tran tp_r when v(inp)=$mid_s rise=1 td=$&t0e
meas tran tp_f when v(inp)=$mid_s fall=1 td=$&tp_r
meas tran tp_r2 when v(inp)=$mid_s rise=1 td=$&tp_f
let tb = 40n
let te = 40n + 4/2.44e9
meas tran inn_lo min v(inn) from=$&tb to=$&te
meas tran inn_hi max v(inn) from=$&tb to=$&te
meas tran inp_lo min v(inp) from=$&tb to=$&te
meas tran inp_hi max v(inp) from=$&tb to=$&te
meas tran gn_lo min v(xs.gn) from=$&tb to=$&te
meas tran gn_hi max v(xs.gn) from=$&tb to=$&te
meas tran gp_lo min v(xs.gp) from=$&tb to=$&te
meas tran gp_hi max v(xs.gp) from=$&tb to=$&te
meas tran ibuf avg i(vbuf) from=$&tb to=$&te

* overlap, the time a cycle with both stage devices above threshold
let both = (v(xs.gn) gt $thn_s) * (v(xs.gp) lt $thp_s)
meas tran both_int integ both from=$&tb to=$&te
meas tran gn_avg avg v(xs.gn) from=$&tb to=$&te
meas tran gp_avg avg v(xs.gp) from=$&tb to=$&te
meas tran vbn_m avg v(vbn) from=$&tb to=$&te
meas tran vbp_m avg v(vbp) from=$&tb to=$&te

let overlap_ps = both_int/4*1e12
let dead_rise_ps = (t_non - t_poff)*1e12
let dead_fall_ps = (t_pon - t_noff)*1e12
let on_n_pct = 100*(t_noff - t_non)/tper
let off_p_pct = 100*(t_pon - t_poff)/tper
let duty_gate_pct = (on_n_pct + off_p_pct)/2
let duty_outn_pct = 100*(tn_f - tn_r)/(tn_r2 - tn_r)
let duty_outp_pct = 100*(tp_f - tp_r)/(tp_r2 - tp_r)
* swing between the rails, not counting overshoot past a rail
let swing_outn_pct = 100*(min(inn_hi, vdd_v) - max(inn_lo, 0))/vdd_v
let swing_outp_pct = 100*(min(inp_hi, vdd_v) - max(inp_lo, 0))/vdd_v
let skew_ps = (tn_r - tp_r)*1e12
let pbuf_mw = -ibuf*vdd_v*1e3
echo "duty_outn_pct = $&duty_outn_pct"
echo "duty_outp_pct = $&duty_outp_pct"
echo "swing_outn_pct = $&swing_outn_pct"
echo "swing_outp_pct = $&swing_outp_pct"
echo "skew_ps = $&skew_ps"
echo "duty_gate_pct = $&duty_gate_pct"
echo "on_n_pct = $&on_n_pct"
echo "off_p_pct = $&off_p_pct"
echo "overlap_ps = $&overlap_ps"
echo "dead_rise_ps = $&dead_rise_ps"
echo "dead_fall_ps = $&dead_fall_ps"
echo "gn_lo_v = $&gn_lo"
echo "gn_hi_v = $&gn_hi"
echo "gp_lo_v = $&gp_lo"
echo "gp_hi_v = $&gp_hi"
echo "vtn_v = $&vtn"
echo "vbn_v = $&vbn_m"
echo "vbp_v = $&vbp_m"
echo "gn_avg_v = $&gn_avg"
echo "gp_avg_v = $&gp_avg"
echo "vtp_v = $&vtp"
echo "pbuf_mw = $&pbuf_mw"
.endc
.end
