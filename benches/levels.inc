* Bias DAC default codes, one per DAC for every corner
.param nb_default=7 pb_default=4
* Detector references. VREF - VCM per level is derived once at tt without mismatch (the det
* bench's vref_m*_mv) and used unchanged at every corner and sample, so that the detector's
* drift shows in the calibrated level.
.param vcm=1.6
.param vref_m4=0.102374 vref_m6=0.076527 vref_m8=0.057713
