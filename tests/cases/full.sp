* Known-answer case for meas/post.py pa_full: a 2.44 GHz tone of 0.3 V in the first
* 40-cycle window from 200 ns and 0.31623 V (0.00 dBm) in the second; the output stage
* draws 1 mA, the core 0.5 mA and the LO buffer 2 mA from their 1.8 V supplies; x1.vm
* sits at 0.85 V.
.param a1=0.3 a2=0.31623
VENV env 0 PWL(0 {a1} 216.393n {a1} 216.394n {a2} 240n {a2})
BOUT out 0 V = v(env) * sin(2 * 3.141592653589793 * 2.44e9 * time)
RL out 0 50
VDDPA vddpa 0 1.8
RPA vddpa 0 1.8k
VDD vdd 0 1.8
RDD vdd 0 3.6k
VDDLO vddlo 0 1.8
RLO vddlo 0 900
.subckt probe ref
VVM vm ref 0.85
RVM vm ref 1k
.ends probe
x1 0 probe
.control
set num_threads=1
set filetype=binary
tran 4p 234n 195n 8p
write pa_full.raw v(out) i(vddpa) i(vdd) i(vddlo) v(x1.vm)
.endc
.end
