cal_model: pa_ctrl's searches for -4, -6 and -8 dBm on the envelope model
* the fit's model card (dahpa_fit) is placed ahead of this deck
.include benches/levels.inc
.param tclk=20n

* TIMELINE
* 30 ns   reset released
* 50 ns   tx on at levels 0, 1, 2 for 300 ns each: the stored defaults, untrimmed
* 1000, 2000, 3000 ns   cal_start for levels 0, 1, 2, VREF set for each
* 4000 ns tx on at levels 0, 1, 2 for 300 ns each: the calibrated codes
VDD vdd 0 {vdd}
VCLK clk_s 0 PULSE(0 {vdd} 5n 50p 50p {tclk/2-50p} {tclk})
RCLK clk_s clk 100
VRST rst_s 0 PWL(0 0 30n 0 30.05n {vdd})
RRST rst_s rst_n 100
VSTART st_s 0 PWL(0 0 1000n 0 1000.05n {vdd} 1020n {vdd} 1020.05n 0
+ 2000n 0 2000.05n {vdd} 2020n {vdd} 2020.05n 0 3000n 0 3000.05n {vdd} 3020n {vdd} 3020.05n 0)
RSTART st_s cal_start 100
VCL0 cl0_s 0 PWL(0 0 1990n 0 1990.05n {vdd} 2990n {vdd} 2990.05n 0)
RCL0 cl0_s cal_level0 100
VCL1 cl1_s 0 PWL(0 0 2990n 0 2990.05n {vdd})
RCL1 cl1_s cal_level1 100
VTX tx_s 0 PWL(0 0 50n 0 50.05n {vdd} 950n {vdd} 950.05n 0 4000n 0 4000.05n {vdd})
RTX tx_s tx_en 100
VTL0 tl0_s 0 PWL(0 0 350n 0 350.05n {vdd} 650n {vdd} 650.05n 0 4300n 0 4300.05n {vdd} 4600n {vdd} 4600.05n 0)
RTL0 tl0_s tx_level0 100
VTL1 tl1_s 0 PWL(0 0 650n 0 650.05n {vdd} 950n {vdd} 950.05n 0 4600n 0 4600.05n {vdd})
RTL1 tl1_s tx_level1 100
VCM vcm_s 0 {vcm}
RCM vcm_s vcm 1k
VREF vref_s 0 PWL(0 {vcm + vref_m4} 1990n {vcm + vref_m4} 1990.05n {vcm + vref_m6}
+ 2990n {vcm + vref_m6} 2990.05n {vcm + vref_m8})
RREF vref_s vref 1k

* LOGIC: pa_ctrl through d_cosim, bridges as on transistors
.model abr adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
.model dbr dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=50p t_fall=50p)
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dahpa_cosim.vvp"]
*      cmp  shape_code[4:0]  shape_en tx_level[1:0]          tx_en cal_level[1:0]           cal_start rst_n clk
ain [cmp   0 0 0 0 0         0        tx_level1 tx_level0    tx_en cal_level1 cal_level0    cal_start rst_n clk]
+   [d_cmp d_s4 d_s3 d_s2 d_s1 d_s0 d_se d_tl1 d_tl0 d_tx d_cl1 d_cl0 d_st d_rst d_clk] abr
actl [d_cmp d_s4 d_s3 d_s2 d_s1 d_s0 d_se d_tl1 d_tl0 d_tx d_cl1 d_cl0 d_st d_rst d_clk]
+    [d_done d_busy d_cclk d_drst d_den d_en d_c1_4 d_c1_3 d_c1_2 d_c1_1 d_c1_0
+     d_c2_4 d_c2_3 d_c2_2 d_c2_1 d_c2_0] ctl
aout [d_done d_cclk d_drst d_den d_en d_c1_4 d_c1_3 d_c1_2 d_c1_1 d_c1_0
+     d_c2_4 d_c2_3 d_c2_2 d_c2_1 d_c2_0]
+    [cal_done cmp_clk det_rst det_en en c1_4 c1_3 c1_2 c1_1 c1_0
+     c2_4 c2_3 c2_2 c2_1 c2_0] dbr

* ngspice tightens trtol to 1 whenever XSPICE devices are present. Here they are only the
* logic's pins, which move on 20 ns clock edges, so the analog default of 7 is kept. On one
* slow mismatch sample its first 2000 ns took 19 s without it and 0.7 s with it, and the whole
* run printed the same levels and codes to seven digits.
.option xtrtol=7

* MODEL
N1 c2_4 c2_3 c2_2 c2_1 c2_0 c1_4 c1_3 c1_2 c1_1 c1_0 en vref vcm det_rst out cmp dahpa_fit

.control
set num_threads=1
* A 0.5 ns step limit: with the default (the 0.1 ns print step) two mismatch samples of one CI
* run took over 30 minutes here, and one timed out, stalled just before an edge of the 20 ns
* clock; with 0.5 ns they and a typical sample printed the same levels and codes to seven
* digits as with 0.05 ns, in 5 to 16 s.
tran 0.1n 4900n 0 0.5n
let code = v(c2_4)*16 + v(c2_3)*8 + v(c2_2)*4 + v(c2_1)*2 + v(c2_0)
let code = code/v(vdd)
meas tran a_def0 find v(out) at=340n
meas tran a_def1 find v(out) at=640n
meas tran a_def2 find v(out) at=940n
meas tran a_cal0 find v(out) at=4290n
meas tran a_cal1 find v(out) at=4590n
meas tran a_cal2 find v(out) at=4890n
meas tran code_def0 find code at=340n
meas tran code_def1 find code at=640n
meas tran code_def2 find code at=940n
meas tran code_cal0 find code at=4290n
meas tran code_cal1 find code at=4590n
meas tran code_cal2 find code at=4890n
.endc
.end
