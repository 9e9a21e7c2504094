fit_stage: lo_buf, bias DACs and pa_stage into a tuned load at D, for the model's stage fit
.include benches/levels.inc
* rt, ct: the load at D, set by the fit before this deck
.param f0=2.44G tlo={1/f0}

VDD vdd 0 {vdd}
VDDPA vddpa 0 {vdd}
VDDLO vddlo 0 {vdd}
VLO lo_s 0 PULSE(0 {vdd} 0 40p 40p {tlo/2-40p} {tlo})
RLO lo_s lo 50
VEN en_s 0 PWL(0 0 1n 0 1.05n {vdd})
REN en_s en 100

* DAC CODES
.func bit(c, b) {floor(c/pow(2,b)) - 2*floor(c/pow(2,b+1))}
VNB3 nb3 0 {vdd*bit(nb_default,3)}
VNB2 nb2 0 {vdd*bit(nb_default,2)}
VNB1 nb1 0 {vdd*bit(nb_default,1)}
VNB0 nb0 0 {vdd*bit(nb_default,0)}
VPB3 pb3 0 {vdd*bit(pb_default,3)}
VPB2 pb2 0 {vdd*bit(pb_default,2)}
VPB1 pb1 0 {vdd*bit(pb_default,1)}
VPB0 pb0 0 {vdd*bit(pb_default,0)}

* DRIVE CHAIN AND STAGE
xlb vddlo 0 lo en lon lop lo_buf
xdn vdd 0 vdd 0 nb3 nb2 nb1 nb0 vbn bias_dac
xdp vdd 0 0 vdd pb3 pb2 pb1 pb0 vbp bias_dac
xpa vddpa 0 lon lop en vbn vbp d pa_stage

* COIL, C_BP AND VM DIVIDER, as in the top level
Lcoil d dl 6.4n
Rcoil dl vm 8.2
xcbp vm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=17 m=17
xrv1 vdd vm 0 sky130_fd_pr__res_high_po_0p35 l=70
xrv2 vm 0 0 sky130_fd_pr__res_high_po_0p35 l=70

* LOAD: the transformed resistance to VM, and the rest of the tank to VSS
Rt d vm {rt}
Ct d 0 {ct}

.save v(d) i(vddpa)
.control
set num_threads=1
set filetype=binary
* 160 ns of settling, after which V_D's envelope is within 0.01 dB of its value at 234 ns.
* A 16 ps step limit saves a fifth of the run. Against 8 ps it moved the fitted stage current
* by 0.015 dB at tt and 0.11 dB at ss_hot, and model_check's whole-PA runs take the same limit.
tran 4p 180n 0 16p
write fit_stage.raw v(d) i(vddpa)
.endc
.end
