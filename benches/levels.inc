* Bias DAC default codes, one per DAC for every corner
.param nb_default=7 pb_default=4
* Detector references. VREF - VCM per level is derived once at tt without mismatch (the det
* bench's vref_m*_mv) and used unchanged at every corner and sample, so that the detector's
* drift shows in the calibrated level.
.param vcm=1.6
.param vref_m4=0.097991 vref_m6=0.073024 vref_m8=0.055997
* Tone amplitudes at OUT (V) that the references balance: each level's target less half the
* local C2 step at tt (0.30, 0.32 and 0.22 dB at -4, -6 and -8 dBm, from the model's curve). The
* search keeps the last code above its reference, so the result falls within about half a step
* either side of the target.
.param tone_m4=0.19275 tone_m6=0.15267 tone_m8=0.12275
