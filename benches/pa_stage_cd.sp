pa_stage drain capacitance at D, biased as running, EN high, LO idle
.include benches/levels.inc
.param ncode={nb_default} pcode={pb_default}

vpa vdda 0 {vdd}
vbuf vddb 0 {vdd}
vdac vddd 0 {vdd}

* LO idle low through 50 ohm, EN high
vlo los 0 0
rlo los lo 50
ven ens 0 {vdd}
ren ens en 50

* DAC codes through 1 kOhm
vnb3 nb3s 0 {vdd*floor(ncode/8)}
vnb2 nb2s 0 {vdd*(floor(ncode/4)-2*floor(ncode/8))}
vnb1 nb1s 0 {vdd*(floor(ncode/2)-2*floor(ncode/4))}
vnb0 nb0s 0 {vdd*(ncode-2*floor(ncode/2))}
rnb3 nb3s nb3 1k
rnb2 nb2s nb2 1k
rnb1 nb1s nb1 1k
rnb0 nb0s nb0 1k
vpb3 pb3s 0 {vdd*floor(pcode/8)}
vpb2 pb2s 0 {vdd*(floor(pcode/4)-2*floor(pcode/8))}
vpb1 pb1s 0 {vdd*(floor(pcode/2)-2*floor(pcode/4))}
vpb0 pb0s 0 {vdd*(pcode-2*floor(pcode/2))}
rpb3 pb3s pb3 1k
rpb2 pb2s pb2 1k
rpb1 pb1s pb1 1k
rpb0 pb0s pb0 1k

xbuf vddb 0 lo en inn inp lo_buf
xdn vddd 0 vddd 0 nb3 nb2 nb1 nb0 vbn bias_dac
xdp vddd 0 0 vddd pb3 pb2 pb1 pb0 vbp bias_dac
xs vdda 0 inn inp en vbn vbp d pa_stage

* D held at mid-rail, where VM sits, with a small signal at the LO frequency
vd d 0 DC {vdd/2} AC 1

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let cd_ff = abs(imag(i(vd)))/(2*pi*2.44e9)*1e15
let gd_us = abs(real(i(vd)))*1e6
echo "cd_ff = $&cd_ff"
echo "gd_us = $&gd_us"
.endc
.end
