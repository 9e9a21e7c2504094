Analog DAHPA at the full-power code, 2.44 GHz
.include top/dahpa.spice
.include benches/codes.inc
.include benches/levels.inc

.param f0=2.44G tlo={1/f0}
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
VC2_4 c2_4 0 0
VC2_3 c2_3 0 0
VC2_2 c2_2 0 0
VC2_1 c2_1 0 0
VC2_0 c2_0 0 0
VC1_4 c1_4 0 {vdd*bit(c1_full,4)}
VC1_3 c1_3 0 {vdd*bit(c1_full,3)}
VC1_2 c1_2 0 {vdd*bit(c1_full,2)}
VC1_1 c1_1 0 {vdd*bit(c1_full,1)}
VC1_0 c1_0 0 {vdd*bit(c1_full,0)}
* detector idle as after a calibration (sinks on, no reset, comparator clock low)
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

.save v(out) i(vddpa) i(vdd) i(vddlo) v(x1.d) v(x1.vm)
.include build/gen/pa_full.stress.inc
.control
set num_threads=1
set filetype=binary
* 200 ns settle, two 40-cycle windows
tran 4p 234n 195n 8p
write pa_full.raw v(out) i(vddpa) i(vdd) i(vddlo) v(x1.d) v(x1.vm)
meas tran d_max_v max v(x1.d) from=200n to=233n
meas tran d_min_v min v(x1.d) from=200n to=233n
.endc
.include build/gen/pa_full.stress.ctl
.control
echo "vstress_v = $&vstress"
echo "vstress_device = $&vstress_k"
echo "vstress_pair = $&vstress_pair"
echo "vstress_ns = $&vstress_ns"
echo "vstress at: $vstress_dev V$vstress_terms"
.endc
.end
