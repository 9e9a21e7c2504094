Both bias DACs at their default codes into pa_stage
.include benches/levels.inc
.param ncode={nb_default} pcode={pb_default}

vdd vdd 0 {vdd}
vdn vddn 0 {vdd}
vdp vddp 0 {vdd}
vin ins 0 {vdd/2}
rin ins in 50
ven ens 0 {vdd}
ren ens en 50
* D at VDD/2 through the coil's series resistance, as VM holds it
vd ds 0 {vdd/2}
rd ds d 8.2

vnb3 nb3 0 {vdd*floor(ncode/8)}
vnb2 nb2 0 {vdd*(floor(ncode/4)-2*floor(ncode/8))}
vnb1 nb1 0 {vdd*(floor(ncode/2)-2*floor(ncode/4))}
vnb0 nb0 0 {vdd*(ncode-2*floor(ncode/2))}
vpb3 pb3 0 {vdd*floor(pcode/8)}
vpb2 pb2 0 {vdd*(floor(pcode/4)-2*floor(pcode/8))}
vpb1 pb1 0 {vdd*(floor(pcode/2)-2*floor(pcode/4))}
vpb0 pb0 0 {vdd*(pcode-2*floor(pcode/2))}

xdn vddn 0 vddn 0 nb3 nb2 nb1 nb0 vbn bias_dac
xdp vddp 0 0 vddp pb3 pb2 pb1 pb0 vbp bias_dac
xs vdd 0 in in en vbn vbp d pa_stage

.control
set num_threads=1
op
let vtn = @m.xs.xsn.xm.msky130_fd_pr__nfet_01v8[vth]
let vtp = abs(@m.xs.xsp.xm.msky130_fd_pr__pfet_01v8[vth])
let vgs_vt_n_v = v(vbn) - vtn
let vgs_vt_p_v = v(vdd) - v(vbp) - vtp
let idac_n_ua = -i(vdn)*1e6
let idac_p_ua = -i(vdp)*1e6
let vbn_v = v(vbn)
let vbp_v = v(vbp)
echo "vgs_vt_n_v = $&vgs_vt_n_v"
echo "vgs_vt_p_v = $&vgs_vt_p_v"
echo "vtn_v = $&vtn"
echo "vtp_v = $&vtp"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "idac_n_ua = $&idac_n_ua"
echo "idac_p_ua = $&idac_p_ua"
* span ends, all bits low and then all high
alter vnb3 dc = 0
alter vnb2 dc = 0
alter vnb1 dc = 0
alter vnb0 dc = 0
alter vpb3 dc = 0
alter vpb2 dc = 0
alter vpb1 dc = 0
alter vpb0 dc = 0
op
let span0_n_v = v(vbn) - @m.xs.xsn.xm.msky130_fd_pr__nfet_01v8[vth]
let span0_p_v = v(vdd) - v(vbp) - abs(@m.xs.xsp.xm.msky130_fd_pr__pfet_01v8[vth])
echo "span0_n_v = $&span0_n_v"
echo "span0_p_v = $&span0_p_v"
alter vnb3 dc = $&v(vdd)
alter vnb2 dc = $&v(vdd)
alter vnb1 dc = $&v(vdd)
alter vnb0 dc = $&v(vdd)
alter vpb3 dc = $&v(vdd)
alter vpb2 dc = $&v(vdd)
alter vpb1 dc = $&v(vdd)
alter vpb0 dc = $&v(vdd)
op
let span15_n_v = v(vbn) - @m.xs.xsn.xm.msky130_fd_pr__nfet_01v8[vth]
let span15_p_v = v(vdd) - v(vbp) - abs(@m.xs.xsp.xm.msky130_fd_pr__pfet_01v8[vth])
echo "span15_n_v = $&span15_n_v"
echo "span15_p_v = $&span15_p_v"
.endc
.end
