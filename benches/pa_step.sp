DAHPA envelope after EN and code steps, 2.44 GHz
.include top/dahpa.spice
.include benches/codes.inc
.include benches/levels.inc

.param f0=2.44G tlo={1/f0} te=50p
* SCHEDULE
* EN on, up-step, EN low for 100 ns, EN on at C2 = 31, down-step. meas/post.py holds the same
* times, so change both together.
.param t_en=20n t_up=220n t_off=420n t_en2=520n t_dn=720n
VDD vdd 0 {vdd}
VDDPA vddpa 0 {vdd}
VDDLO vddlo 0 {vdd}
VLO lo_s 0 PULSE(0 {vdd} 0 40p 40p {tlo/2-40p} {tlo})
RLO lo_s lo 50

.func bit(c, b) {floor(c/pow(2,b)) - 2*floor(c/pow(2,b+1))}
VEN en_s 0 PWL(0 0 {t_en} 0 {t_en+te} {vdd} {t_off} {vdd} {t_off+te} 0 {t_en2} 0 {t_en2+te} {vdd})
REN en_s en 100
VNB3 nb3 0 {vdd*bit(nb_default,3)}
VNB2 nb2 0 {vdd*bit(nb_default,2)}
VNB1 nb1 0 {vdd*bit(nb_default,1)}
VNB0 nb0 0 {vdd*bit(nb_default,0)}
VPB3 pb3 0 {vdd*bit(pb_default,3)}
VPB2 pb2 0 {vdd*bit(pb_default,2)}
VPB1 pb1 0 {vdd*bit(pb_default,1)}
VPB0 pb0 0 {vdd*bit(pb_default,0)}
* C2 from 0 to 31 and back, C1 from table(0) to table(31) and back
.param c2a=0 c2b=31
VC2_4 c2_4s 0 PWL(0 {vdd*bit(c2a,4)} {t_up} {vdd*bit(c2a,4)} {t_up+te} {vdd*bit(c2b,4)} {t_dn} {vdd*bit(c2b,4)} {t_dn+te} {vdd*bit(c2a,4)})
VC2_3 c2_3s 0 PWL(0 {vdd*bit(c2a,3)} {t_up} {vdd*bit(c2a,3)} {t_up+te} {vdd*bit(c2b,3)} {t_dn} {vdd*bit(c2b,3)} {t_dn+te} {vdd*bit(c2a,3)})
VC2_2 c2_2s 0 PWL(0 {vdd*bit(c2a,2)} {t_up} {vdd*bit(c2a,2)} {t_up+te} {vdd*bit(c2b,2)} {t_dn} {vdd*bit(c2b,2)} {t_dn+te} {vdd*bit(c2a,2)})
VC2_1 c2_1s 0 PWL(0 {vdd*bit(c2a,1)} {t_up} {vdd*bit(c2a,1)} {t_up+te} {vdd*bit(c2b,1)} {t_dn} {vdd*bit(c2b,1)} {t_dn+te} {vdd*bit(c2a,1)})
VC2_0 c2_0s 0 PWL(0 {vdd*bit(c2a,0)} {t_up} {vdd*bit(c2a,0)} {t_up+te} {vdd*bit(c2b,0)} {t_dn} {vdd*bit(c2b,0)} {t_dn+te} {vdd*bit(c2a,0)})
VC1_4 c1_4s 0 PWL(0 {vdd*bit(c1_full,4)} {t_up} {vdd*bit(c1_full,4)} {t_up+te} {vdd*bit(c1_least,4)} {t_dn} {vdd*bit(c1_least,4)} {t_dn+te} {vdd*bit(c1_full,4)})
VC1_3 c1_3s 0 PWL(0 {vdd*bit(c1_full,3)} {t_up} {vdd*bit(c1_full,3)} {t_up+te} {vdd*bit(c1_least,3)} {t_dn} {vdd*bit(c1_least,3)} {t_dn+te} {vdd*bit(c1_full,3)})
VC1_2 c1_2s 0 PWL(0 {vdd*bit(c1_full,2)} {t_up} {vdd*bit(c1_full,2)} {t_up+te} {vdd*bit(c1_least,2)} {t_dn} {vdd*bit(c1_least,2)} {t_dn+te} {vdd*bit(c1_full,2)})
VC1_1 c1_1s 0 PWL(0 {vdd*bit(c1_full,1)} {t_up} {vdd*bit(c1_full,1)} {t_up+te} {vdd*bit(c1_least,1)} {t_dn} {vdd*bit(c1_least,1)} {t_dn+te} {vdd*bit(c1_full,1)})
VC1_0 c1_0s 0 PWL(0 {vdd*bit(c1_full,0)} {t_up} {vdd*bit(c1_full,0)} {t_up+te} {vdd*bit(c1_least,0)} {t_dn} {vdd*bit(c1_least,0)} {t_dn+te} {vdd*bit(c1_full,0)})
RC2_4 c2_4s c2_4 100
RC2_3 c2_3s c2_3 100
RC2_2 c2_2s c2_2 100
RC2_1 c2_1s c2_1 100
RC2_0 c2_0s c2_0 100
RC1_4 c1_4s c1_4 100
RC1_3 c1_3s c1_3 100
RC1_2 c1_2s c1_2 100
RC1_1 c1_1s c1_1 100
RC1_0 c1_0s c1_0 100
* detector idle (sinks on, no reset, comparator clock low)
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

.save v(out) v(x1.d) v(x1.vm)
.include build/gen/pa_step.stress.inc
.control
set num_threads=1
set filetype=binary
tran 4p 920n 0 8p
write pa_step.raw v(out) v(x1.d) v(x1.vm)
.endc
.include build/gen/pa_step.stress.ctl
.control
echo "vstress_v = $&vstress"
echo "vstress_device = $&vstress_k"
echo "vstress_pair = $&vstress_pair"
echo "vstress_ns = $&vstress_ns"
echo "vstress at: $vstress_dev V$vstress_terms"
.endc
.end
