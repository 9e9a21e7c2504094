DAHPA -8 dBm start-up calibration on transistors with its logic
.include top/dahpa.spice
.include benches/codes.inc
.include benches/levels.inc

.param f0=2.44G tlo={1/f0} tclk=20n
VDD vdd 0 PWL(0 0 20n {vdd})
VDDPA vddpa 0 PWL(0 0 20n {vdd})
VDDLO vddlo 0 PWL(0 0 20n {vdd})
VLO lo_s 0 PULSE(0 {vdd} 0 40p 40p {tlo/2-40p} {tlo})
RLO lo_s lo 50

.func bit(c, b) {floor(c/pow(2,b)) - 2*floor(c/pow(2,b+1))}
VNB3 nb3 0 PWL(0 0 20n {vdd*bit(nb_default,3)})
VNB2 nb2 0 PWL(0 0 20n {vdd*bit(nb_default,2)})
VNB1 nb1 0 PWL(0 0 20n {vdd*bit(nb_default,1)})
VNB0 nb0 0 PWL(0 0 20n {vdd*bit(nb_default,0)})
VPB3 pb3 0 PWL(0 0 20n {vdd*bit(pb_default,3)})
VPB2 pb2 0 PWL(0 0 20n {vdd*bit(pb_default,2)})
VPB1 pb1 0 PWL(0 0 20n {vdd*bit(pb_default,1)})
VPB0 pb0 0 PWL(0 0 20n {vdd*bit(pb_default,0)})
VCM vcm_s 0 PWL(0 0 20n {vcm})
RCM vcm_s vcm 1k
VREF vref_s 0 PWL(0 0 20n {vcm + vref_m8})
RREF vref_s vref 1k

* logic inputs (50 MHz clock, reset, start, level -8 dBm, tx on at -8 dBm)
VCLK clk_s 0 PULSE(0 {vdd} 5n 50p 50p {tclk/2-50p} {tclk})
RCLK clk_s clk 100
VRST rst_s 0 PWL(0 0 30n 0 30.05n {vdd})
RRST rst_s rst_n 100
VSTART st_s 0 PWL(0 0 40n 0 40.05n {vdd} 60n {vdd} 60.05n 0)
RSTART st_s cal_start 100
VHI hi 0 {vdd}

.model abr adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
.model dbr dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=50p t_fall=50p)
* ngspice tightens trtol to 1 whenever XSPICE devices are present. Here they are only the
* logic's pins, which move on 20 ns clock edges, so the analog default of 7 is kept.
.option xtrtol=7
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dahpa_cosim.vvp"]
* d_cosim maps vectors MSB first (din[14] to din[0], dout[15] to dout[0] of rtl/dahpa_cosim.sv)
*      cmp  shape_code[4:0]  shape_en tx_level[1:0] tx_en cal_level[1:0] cal_start rst_n clk
ain [cmp   0 0 0 0 0         0        hi 0          hi    hi 0           cal_start rst_n clk]
+   [d_cmp d_s4 d_s3 d_s2 d_s1 d_s0 d_se d_tl1 d_tl0 d_tx d_cl1 d_cl0 d_st d_rst d_clk] abr
actl [d_cmp d_s4 d_s3 d_s2 d_s1 d_s0 d_se d_tl1 d_tl0 d_tx d_cl1 d_cl0 d_st d_rst d_clk]
+    [d_done d_busy d_cclk d_drst d_den d_en d_c1_4 d_c1_3 d_c1_2 d_c1_1 d_c1_0
+     d_c2_4 d_c2_3 d_c2_2 d_c2_1 d_c2_0] ctl
aout [d_done d_cclk d_drst d_den d_en d_c1_4 d_c1_3 d_c1_2 d_c1_1 d_c1_0
+     d_c2_4 d_c2_3 d_c2_2 d_c2_1 d_c2_0]
+    [cal_done cmp_clk det_rst det_en en c1_4 c1_3 c1_2 c1_1 c1_0
+     c2_4 c2_3 c2_2 c2_1 c2_0] dbr

x1 vdd vddlo vddpa 0 lo en nb3 nb2 nb1 nb0 pb3 pb2 pb1 pb0
+ c2_4 c2_3 c2_2 c2_1 c2_0 c1_4 c1_3 c1_2 c1_1 c1_0
+ out vcm vref det_en det_rst cmp_clk cmp dahpa
RL out 0 50

.save v(out) v(cmp_clk) v(cal_done) v(c2_4) v(c2_3) v(c2_2) v(c2_1) v(c2_0)
+ v(x1.detp) v(x1.detn) v(cmp) v(det_rst)
.control
set num_threads=1
set filetype=binary
tran 5p 1160n 0 10p
write cal_xtor.raw v(out) v(cmp_clk) v(cal_done) v(c2_4) v(c2_3) v(c2_2) v(c2_1) v(c2_0) v(x1.detp) v(x1.detn) v(cmp) v(det_rst)
.endc
.end
