ook_model: 1 Mb/s OOK through the envelope model
* The fit's model card (dahpa_fit) and the code source's model (ookcodes, a d_source of
* C2[4:0], C1[4:0] = table(C2) and EN) are placed ahead of this deck. The bits start at 1 us
* and run for 127 us.
.include benches/levels.inc
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
VREF vref 0 {vcm + vref_m8}
VRST det_rst 0 0

* CODES: digital vectors into the model's pins through bridges with 50 ps edges
asrc [d_c2_4 d_c2_3 d_c2_2 d_c2_1 d_c2_0 d_c1_4 d_c1_3 d_c1_2 d_c1_1 d_c1_0 d_en] ookcodes
.model dbr dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=50p t_fall=50p)
aout [d_c2_4 d_c2_3 d_c2_2 d_c2_1 d_c2_0 d_c1_4 d_c1_3 d_c1_2 d_c1_1 d_c1_0 d_en]
+    [c2_4 c2_3 c2_2 c2_1 c2_0 c1_4 c1_3 c1_2 c1_1 c1_0 en] dbr

N1 c2_4 c2_3 c2_2 c2_1 c2_0 c1_4 c1_3 c1_2 c1_1 c1_0 en vref vcm det_rst out cmp dahpa_fit

.save v(out)
.control
set num_threads=1
set filetype=binary
tran 1n 128u 0 5n
write ook.raw v(out)
.endc
.end
