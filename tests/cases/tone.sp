* Known-answer case for the FFT power measurement: a 2.44 GHz tone with second and third
* harmonics into 50 ohm, and a 1.8 V supply feeding 1.8 kOhm (1.8 mW).
.param a1=0.31623 a2=0.0 a3=0.0
VT out 0 SIN(0 {a1} 2.44G) 
VH2 out h2 SIN(0 {a2} 4.88G)
VH3 h2 h3 SIN(0 {a3} 7.32G)
RL h3 0 50
VS sup 0 1.8
RS sup 0 1.8k
.control
set num_threads=1
set filetype=binary
tran 2p 30n
write tone.raw v(h3) v(sup) i(VS)
.endc
.end
