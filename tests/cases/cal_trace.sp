* Known-answer case for meas/post.py cal_xtor: logic-level traces of a finished search
* and a 2.44 GHz tone at OUT. The first strobe rises at 326 ns, cal_done at 906 ns; the
* C2 pins then hold the code whose bits are b4..b0; the tone's amplitude is amp (0.1259 V
* is -8 dBm into 50 ohm) from 200 ns on, and 0.2 V before.
.param b4=1 b3=0 b2=1 b1=1 b0=1 amp=0.1259
VCLK cmp_clk 0 PULSE(0 1.8 326n 50p 50p 20n 140n)
VDONE cal_done 0 PWL(0 0 906n 0 906.05n 1.8)
VC4 c2_4 0 PWL(0 0 800n 0 800.05n {1.8*b4})
VC3 c2_3 0 PWL(0 0 800n 0 800.05n {1.8*b3})
VC2 c2_2 0 PWL(0 0 800n 0 800.05n {1.8*b2})
VC1 c2_1 0 PWL(0 0 800n 0 800.05n {1.8*b1})
VC0 c2_0 0 PWL(0 0 800n 0 800.05n {1.8*b0})
VENV env 0 PWL(0 0.2 200n 0.2 200.05n {amp})
BOUT out 0 V = v(env) * sin(2 * 3.141592653589793 * 2.44e9 * time)
RL out 0 50
.control
set num_threads=1
set filetype=binary
tran 10p 1160n 0 10p
write cal_xtor.raw v(out) v(cmp_clk) v(cal_done) v(c2_4) v(c2_3) v(c2_2) v(c2_1) v(c2_0)
.endc
.end
