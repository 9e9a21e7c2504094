ook_model: 1 Mb/s OOK through pa_ctrl's shape path and the envelope model
* the fit's model card (dahpa_fit) and the sources of tx_en and shape_code[4:0] are placed ahead of this deck;
* the bits start at 1 us and run for 127 us
.include benches/levels.inc
.param tclk=20n
VDD vdd 0 {vdd}
VCLK clk_s 0 PULSE(0 {vdd} 5n 50p 50p {tclk/2-50p} {tclk})
RCLK clk_s clk 100
VRST rst_s 0 PWL(0 0 30n 0 30.05n {vdd})
RRST rst_s rst_n 100
VHI hi 0 {vdd}
VCM vcm 0 {vcm}
VREF vref 0 {vcm + vref_m8}

.model abr adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
.model dbr dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=50p t_fall=50p)
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dahpa_cosim.vvp"]
*      cmp  shape_code[4:0]                 shape_en tx_level[1:0] tx_en cal_level[1:0] cal_start rst_n clk
ain [cmp   sc4 sc3 sc2 sc1 sc0              hi       0 0           tx_en 0 0            0         rst_n clk]
+   [d_cmp d_s4 d_s3 d_s2 d_s1 d_s0 d_se d_tl1 d_tl0 d_tx d_cl1 d_cl0 d_st d_rst d_clk] abr
actl [d_cmp d_s4 d_s3 d_s2 d_s1 d_s0 d_se d_tl1 d_tl0 d_tx d_cl1 d_cl0 d_st d_rst d_clk]
+    [d_done d_busy d_cclk d_drst d_den d_en d_c1_4 d_c1_3 d_c1_2 d_c1_1 d_c1_0
+     d_c2_4 d_c2_3 d_c2_2 d_c2_1 d_c2_0] ctl
aout [d_drst d_en d_c1_4 d_c1_3 d_c1_2 d_c1_1 d_c1_0 d_c2_4 d_c2_3 d_c2_2 d_c2_1 d_c2_0]
+    [det_rst en c1_4 c1_3 c1_2 c1_1 c1_0 c2_4 c2_3 c2_2 c2_1 c2_0] dbr

N1 c2_4 c2_3 c2_2 c2_1 c2_0 c1_4 c1_3 c1_2 c1_1 c1_0 en vref vcm det_rst out cmp dahpa_fit

.control
set num_threads=1
set filetype=binary
tran 0.5n 128u 0 1n
write ook.raw v(out)
.endc
.end
