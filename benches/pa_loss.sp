Analog DAHPA power budget of the output stage at the full-power and -8 dBm codes, 2.44 GHz
.include top/dahpa.spice
.include benches/codes.inc
.include benches/levels.inc

.param f0=2.44G tlo={1/f0}
.param c2code=0 c1code={c1_full + (c1_m8 - c1_full)*c2code/8}
VDD vdd 0 {vdd}
VDDPA vddpa 0 {vdd}
VDDLO vddlo 0 {vdd}
VLO lo_s 0 PULSE(0 {vdd} 0 40p 40p {tlo/2-40p} {tlo})
RLO lo_s lo 50

* logic-level pins
.func bit(c, b) {floor(c/pow(2,b)) - 2*floor(c/pow(2,b+1))}
VEN en_s 0 PWL(0 0 1n 0 1.05n {vdd})
REN en_s en 100
VNB3 nb3 0 {vdd*bit(nb_default,3)}
VNB2 nb2 0 {vdd*bit(nb_default,2)}
VNB1 nb1 0 {vdd*bit(nb_default,1)}
VNB0 nb0 0 {vdd*bit(nb_default,0)}
VPB3 pb3 0 {vdd*bit(pb_default,3)}
VPB2 pb2 0 {vdd*bit(pb_default,2)}
VPB1 pb1 0 {vdd*bit(pb_default,1)}
VPB0 pb0 0 {vdd*bit(pb_default,0)}
VC2_4 c2_4 0 {vdd*bit(c2code,4)}
VC2_3 c2_3 0 {vdd*bit(c2code,3)}
VC2_2 c2_2 0 {vdd*bit(c2code,2)}
VC2_1 c2_1 0 {vdd*bit(c2code,1)}
VC2_0 c2_0 0 {vdd*bit(c2code,0)}
VC1_4 c1_4 0 {vdd*bit(c1code,4)}
VC1_3 c1_3 0 {vdd*bit(c1code,3)}
VC1_2 c1_2 0 {vdd*bit(c1code,2)}
VC1_1 c1_1 0 {vdd*bit(c1code,1)}
VC1_0 c1_0 0 {vdd*bit(c1code,0)}

* detector idle as after a calibration
VCM vcm_s 0 {vcm}
RCM vcm_s vcm 1k
VREF vref_s 0 {vcm + vref_m8}
RREF vref_s vref 1k
VDEN det_en 0 {vdd}
VDRST det_rst 0 0
VCCLK cmp_clk 0 0

x1 vdd vddlo vddpa 0 lo en nb3 nb2 nb1 nb0 pb3 pb2 pb1 pb0
+ c2_4 c2_3 c2_2 c2_1 c2_0 c1_4 c1_3 c1_2 c1_1 c1_0
+ out vcm vref det_en det_rst cmp_clk cmp dahpa
RL out 0 50

.control
set num_threads=1
set filetype=binary

* The device terms need the stage's stacks by name (xsn and xsp, inner node i), which the schematic
* and the merged extraction both carry. Another netlist gives the totals alone.
foreach code 0 8
  alterparam c2code = $code
  reset
  save v(out) i(vddpa) v(vddpa) v(x1.d) v(x1.dl) v(x1.vm) v(x1.xpa.gn) v(x1.xpa.gp)
  save v(x1.xpa.xsp.i) v(x1.xpa.xsn.i)
  save @m.x1.xpa.xsn.xm.msky130_fd_pr__nfet_01v8[id] @m.x1.xpa.xsn.xk.msky130_fd_pr__nfet_01v8[id]
  save @m.x1.xpa.xsp.xm.msky130_fd_pr__pfet_01v8[id] @m.x1.xpa.xsp.xk.msky130_fd_pr__pfet_01v8[id]

* 200 ns settle, then 40 cycles, as in pa_full
  tran 4p 233n 216n 4p
  linearize
  let dt = 4p
  let ncyc = 40
  let np = floor(ncyc/(2.44e9*dt) + 0.5)
  let b = length(time) - 1
  let a = b - np
  let va = v(vddpa)[b]

* TOTALS
  let p_stage = -mean(i(vddpa)[a,b-1])*va*1e3
  let vo = v(out)[a,b-1]
  let p_out = mean(vo*vo)/50*1e3
  let tw = time[a,b-1]
  let w0 = 2*pi*2.44e9
  let c1 = mean(vo*cos(w0*tw))
  let s1 = mean(vo*sin(w0*tw))
  let p_fund = 2*(c1*c1 + s1*s1)/50*1e3
  let vl = v(x1.dl)[a,b-1] - v(x1.vm)[a,b-1]
  let p_coil = mean(vl*vl)/8.2*1e3
  let vd = v(x1.d)[a,b-1]
  let gn = v(x1.xpa.gn)[a,b-1]
  let gp = v(x1.xpa.gp)[a,b-1]
  echo "p_stage_mw_c$code = $&p_stage"
  echo "p_out_mw_c$code = $&p_out"
  echo "p_fund_mw_c$code = $&p_fund"
  echo "p_coil_mw_c$code = $&p_coil"
  let vm0 = v(x1.vm)[a]
  let vm1 = v(x1.vm)[b]
  echo "vm_start_v_c$code = $&vm0"
  echo "vm_end_v_c$code = $&vm1"
  let d_min = vecmin(vd)
  let d_max = vecmax(vd)
  let gn_pp = vecmax(gn) - vecmin(gn)
  let gp_pp = vecmax(gp) - vecmin(gp)
  echo "d_min_v_c$code = $&d_min"
  echo "d_max_v_c$code = $&d_max"
  echo "gn_pp_v_c$code = $&gn_pp"
  echo "gp_pp_v_c$code = $&gp_pp"

* DEVICE TERMS
* Channel currents, signed from the rail side to D. ngspice gives each device's current in its
* conducting direction, so the sign is taken from v_ds, which turns when D passes a rail.
  if length(v(x1.xpa.xsp.i)) > 1
    let idn = @m.x1.xpa.xsn.xm.msky130_fd_pr__nfet_01v8[id][a,b-1]
    let idkn = @m.x1.xpa.xsn.xk.msky130_fd_pr__nfet_01v8[id][a,b-1]
    let idp = @m.x1.xpa.xsp.xm.msky130_fd_pr__pfet_01v8[id][a,b-1]
    let idkp = @m.x1.xpa.xsp.xk.msky130_fd_pr__pfet_01v8[id][a,b-1]
    let sn = v(x1.xpa.xsn.i)[a,b-1]
    let sp = v(x1.xpa.xsp.i)[a,b-1]
    let idn = idn*sn/(abs(sn) + 1e-9)
    let idkn = idkn*(vd - sn)/(abs(vd - sn) + 1e-9)
    let idp = idp*(va - sp)/(abs(va - sp) + 1e-9)
    let idkp = idkp*(sp - vd)/(abs(sp - vd) + 1e-9)
    let p_mn = mean(abs(sn*idn))*1e3
    let p_mkn = mean(abs((vd - sn)*idkn))*1e3
    let p_mp = mean(abs((va - sp)*idp))*1e3
    let p_mkp = mean(abs((sp - vd)*idkp))*1e3
    let p_d = mean(vd*(idkp - idkn))*1e3
    let p_net = p_d - p_coil - p_out
    let p_sum = p_mn + p_mkn + p_mp + p_mkp + p_d
    echo "p_mn_mw_c$code = $&p_mn"
    echo "p_mkn_mw_c$code = $&p_mkn"
    echo "p_mp_mw_c$code = $&p_mp"
    echo "p_mkp_mw_c$code = $&p_mkp"
    echo "p_d_mw_c$code = $&p_d"
    echo "p_banks_mw_c$code = $&p_net"
    echo "p_sum_mw_c$code = $&p_sum"
    let p_chan = mean(idp)*va*1e3
    echo "p_chan_mw_c$code = $&p_chan"

* Charge of the cascode nodes: the charge that the channels put on each node a cycle,
* times its swing and f, which is C V^2 f without knowing C.
    let isp = idp - idkp
    let isn = idkn - idn
    let qsp = mean((isp + abs(isp))/2)/2.44e9
    let qsn = mean((isn + abs(isn))/2)/2.44e9
    let sp_pp = vecmax(sp) - vecmin(sp)
    let sn_pp = vecmax(sn) - vecmin(sn)
    let p_sp = qsp*sp_pp*2.44e9*1e3
    let p_sn = qsn*sn_pp*2.44e9*1e3
    let qsp_fc = qsp*1e15
    let qsn_fc = qsn*1e15
    echo "q_sp_fc_c$code = $&qsp_fc"
    echo "q_sn_fc_c$code = $&qsn_fc"
    echo "sp_pp_v_c$code = $&sp_pp"
    echo "sn_pp_v_c$code = $&sn_pp"
    echo "p_sp_mw_c$code = $&p_sp"
    echo "p_sn_mw_c$code = $&p_sn"

* Overlap: the current that both stacks carry at once, from VDDPA to VSS
    let ip = (abs(idkp) + idkp)/2
    let in = (abs(idkn) + idkn)/2
    let iov = (ip + in - abs(ip - in))/2
    let p_ov = mean(iov)*va*1e3
    echo "p_overlap_mw_c$code = $&p_ov"
  end
end
.endc
.end
