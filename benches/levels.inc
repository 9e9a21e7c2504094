* levels.inc: design constants that the benches share.
* Bias DAC default codes: one code per DAC for every corner.
.param nb_default=8 pb_default=9
* Detector references: the follower gate bias VCM, and one committed VREF - VCM per level,
* derived once at tt without mismatch (benches/det.sp) and used unchanged at every corner
* and sample, so that the detector's drift shows in the calibrated level.
.param vcm=1.6
.param vref_m4=0.070340 vref_m6=0.048313 vref_m8=0.032519
