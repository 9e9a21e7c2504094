model_codes: the envelope model's output at three code pairs, each held 100 ns
* the fit's model card (dahpa_fit) and the codes are placed ahead of this deck
.param te=50p
VDD vdd 0 {vdd}
.func bit(c, b) {floor(c/pow(2,b)) - 2*floor(c/pow(2,b+1))}
VEN en 0 PWL(0 0 1n 0 1.05n {vdd})
VCM vcm 0 1.6
VREF vref 0 1.6
VRST det_rst 0 0

* CODES
VC2_4 c2_4 0 PWL(0 {vdd*bit(code0,4)} 100n {vdd*bit(code0,4)} {100n+te} {vdd*bit(code1,4)} 200n {vdd*bit(code1,4)} {200n+te} {vdd*bit(code2,4)})
VC2_3 c2_3 0 PWL(0 {vdd*bit(code0,3)} 100n {vdd*bit(code0,3)} {100n+te} {vdd*bit(code1,3)} 200n {vdd*bit(code1,3)} {200n+te} {vdd*bit(code2,3)})
VC2_2 c2_2 0 PWL(0 {vdd*bit(code0,2)} 100n {vdd*bit(code0,2)} {100n+te} {vdd*bit(code1,2)} 200n {vdd*bit(code1,2)} {200n+te} {vdd*bit(code2,2)})
VC2_1 c2_1 0 PWL(0 {vdd*bit(code0,1)} 100n {vdd*bit(code0,1)} {100n+te} {vdd*bit(code1,1)} 200n {vdd*bit(code1,1)} {200n+te} {vdd*bit(code2,1)})
VC2_0 c2_0 0 PWL(0 {vdd*bit(code0,0)} 100n {vdd*bit(code0,0)} {100n+te} {vdd*bit(code1,0)} 200n {vdd*bit(code1,0)} {200n+te} {vdd*bit(code2,0)})
VC1_4 c1_4 0 PWL(0 {vdd*bit(c1code0,4)} 100n {vdd*bit(c1code0,4)} {100n+te} {vdd*bit(c1code1,4)} 200n {vdd*bit(c1code1,4)} {200n+te} {vdd*bit(c1code2,4)})
VC1_3 c1_3 0 PWL(0 {vdd*bit(c1code0,3)} 100n {vdd*bit(c1code0,3)} {100n+te} {vdd*bit(c1code1,3)} 200n {vdd*bit(c1code1,3)} {200n+te} {vdd*bit(c1code2,3)})
VC1_2 c1_2 0 PWL(0 {vdd*bit(c1code0,2)} 100n {vdd*bit(c1code0,2)} {100n+te} {vdd*bit(c1code1,2)} 200n {vdd*bit(c1code1,2)} {200n+te} {vdd*bit(c1code2,2)})
VC1_1 c1_1 0 PWL(0 {vdd*bit(c1code0,1)} 100n {vdd*bit(c1code0,1)} {100n+te} {vdd*bit(c1code1,1)} 200n {vdd*bit(c1code1,1)} {200n+te} {vdd*bit(c1code2,1)})
VC1_0 c1_0 0 PWL(0 {vdd*bit(c1code0,0)} 100n {vdd*bit(c1code0,0)} {100n+te} {vdd*bit(c1code1,0)} 200n {vdd*bit(c1code1,0)} {200n+te} {vdd*bit(c1code2,0)})

N1 c2_4 c2_3 c2_2 c2_1 c2_0 c1_4 c1_3 c1_2 c1_1 c1_0 en vref vcm det_rst out cmp dahpa_fit

.control
set num_threads=1
tran 0.05n 300n
meas tran a0 find v(out) at=99n
meas tran a1 find v(out) at=199n
meas tran a2 find v(out) at=299n
.endc
.end
