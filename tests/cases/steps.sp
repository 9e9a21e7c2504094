* Known-answer case for meas/post.py pa_step: a 2.44 GHz tone whose envelope follows the
* pa_step schedule (EN 50 ns, up-step 300 ns, down-step 520 ns, end 740 ns).
* Envelope: 0 to 0.3 V linearly over 50..150 ns; at 300 ns it falls to 0.1 V x eu, then
* reaches 0.1 V linearly at 400 ns; at 520 ns it rises to 0.3 V x ed, then reaches 0.3 V at
* 620 ns. From 50 ns after a step the worst error is |20 log10 of (eu+1)/2| or of (ed+1)/2.
.param eu=1.4 ed=0.9
VENV env 0 PWL(0 0 50n 0 150n 0.3 300n 0.3 300.05n {0.1*eu} 400n 0.1 520n 0.1 520.05n {0.3*ed} 620n 0.3 740n 0.3)
BOUT out 0 V = v(env) * sin(2 * 3.141592653589793 * 2.44e9 * time)
RL out 0 50
.control
set num_threads=1
set filetype=binary
tran 10p 740n 0 10p
write pa_step.raw v(out)
.endc
.end
