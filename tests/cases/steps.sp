* Known-answer case for meas/post.py pa_step: a 2.44 GHz tone whose envelope follows the
* pa_step schedule (EN 20 ns, up-step 220 ns, EN low 420 to 520 ns, down-step 720 ns, end
* 920 ns). Envelope: 0 to 0.3 V linearly over 20..120 ns; at 220 ns it falls to 0.1 V x eu,
* then reaches 0.1 V linearly at 320 ns; off from 420 ns; from 520 ns it rises linearly to
* 0.1 V at 570 ns; at 720 ns it rises to 0.3 V x ed, then reaches 0.3 V at 820 ns. From
* 50 ns after a step the worst error is |20 log10 of (eu+1)/2| or of (ed+1)/2.
* x1.d peaks at -0.05 and 1.9 V at the full-power code and at -0.12 and 2.07 V at the
* least-power code, and at -0.5 V before EN (not counted); x1.vm settles at 0.85 V and
* peaks at 0.95 V after EN, and at 1.5 V before it (not counted).
.param eu=1.4 ed=0.9
VENV env 0 PWL(0 0 20n 0 120n 0.3 220n 0.3 220.05n {0.1*eu} 320n 0.1 420n 0.1 420.05n 0
+ 520n 0 570n 0.1 720n 0.1 720.05n {0.3*ed} 820n 0.3 920n 0.3)
BOUT out 0 V = v(env) * sin(2 * 3.141592653589793 * 2.44e9 * time)
RL out 0 50
.subckt probe ref
VD d ref PWL(0 0.9 10n -0.5 15n 0.9 150n -0.05 180n 1.9 220n 0.9 320n -0.12 370n 0.9
+ 600n 2.07 650n 0.9 800n 1.2 920n 0.9)
VVM vm ref PWL(0 0.85 10n 1.5 15n 0.85 60n 0.95 100n 0.85 920n 0.85)
RD d ref 1k
RVM vm ref 1k
.ends probe
x1 0 probe
.control
set num_threads=1
set filetype=binary
tran 10p 920n 0 10p
write pa_step.raw v(out) v(x1.d) v(x1.vm)
.endc
.end
