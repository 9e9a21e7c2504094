# Envelope model

The envelope model (model/dahpa_env.va, compiled by OpenVAF) gives the amplitude of the
2.44 GHz tone at OUT from the C2 and C1 codes and EN, and the comparator's output from the
held detector level, VREF and DET_RST. It stands in for the transistors where a record is
too long for them: the calibration of all three levels at every corner and mismatch sample,
and the OOK spectra. We fit it at each corner from block simulations that the same command
runs, and compare it with the whole PA on transistors at each corner.

## Equations

The network is solved as phasors at 2.44 GHz, the same exact network that the C1 table uses:

- Load at OUT: Y_OUT = 1/50 + Y2(C2) + Y1o(C1) + Y_det.
- C1's series arm Y1s(C1) from D to OUT, so V_OUT / V_D = Y1s / (Y1s + Y_OUT), and the
  network's admittance at D is Y_net = Y1d(C1) + Y1s Y_OUT / (Y1s + Y_OUT).
- The coil, 6.4 nH with 8.2 ohm, to VM, and C_bp (30.6 pF) from VM to VSS: Y_L.
- The stage is a Norton source at D, a current I_s beside G_s + jwC_par, so
  |V_D| = I_s / |G_s + jwC_par + Y_L + Y_net|.

Each bank's admittance is its fixed part plus its five binary units, with a term in the
square of the code that takes up the extracted banks' bow (up to 20 fF at the ends of
bank_c2). The envelope follows its steady value with the tank's loaded time constant
2 C_tank / Re(Y_D), and the drive rises after EN with the stage's start time constant.

The detector is a peak hold of the tone's balancing reference u(A): the VREF - VCM at which
DETN sits on the held DETP for a tone of amplitude A, interpolated linearly between no tone and
the three tones whose references levels.inc commits (each level's target less half the local C2
step). It charges with the detector's acquisition time constant and is pulled
to its no-tone level while DET_RST is high. CMP is a tanh over 1 mV of the held level plus the
chain's offset, less VREF - VCM, read by pa_ctrl through the same bridge as on transistors.

## Fit

model/fit.py runs these blocks through signoff's header and netlist at the corner, side by
side, and fits the parameters:

| Block run | Deck | Parameters |
|---|---|---|
| Banks, AC at every code (extracted) | benches/banks.sp | Y2, Y1s, Y1d, Y1o |
| Stage with lo_buf and both DACs into 900 and 3000 ohm at D, tuned | benches/fit_stage.sp | I_s, G_s, supply power line, EN time constant |
| Stage's small-signal capacitance at D | benches/pa_stage_cd.sp | C_par |
| Detector with the comparator as load, three tones | benches/det.sp | u(A), acquisition time constant |
| Detector input, AC | benches/fit_det_load.sp | Y_det |
| Detection chain's flip at -8 dBm (cal_model only) | benches/det_offset.sp | offset of the sample |

I_s and G_s come from |V_D| alone at the two loads. V_D's phase moves with the load far more
than a linear source would, so a fit of the complex phasors gave an unphysical source. The
supply power is a line in the power delivered at D, so the model's efficiency ignores
detuning, which moves the stage's switching loss.

The offset of a mismatch sample is the difference between the chain's flip VREF at -8 dBm,
found by the comparator's own decisions (det_offset), and the balancing reference of det.sp
in the same sample. No fit result is committed or cached, and every command refits.

## Benches on the model

| Bench | What it runs | Prints |
|---|---|---|
| model_fit | the fit alone (`make model`) | the fit's figures |
| cal_model | fit with the sample's offset, then pa_ctrl by d_cosim on the model: the stored codes first (untrimmed), three searches with the committed references, and the three calibrated levels | level_err_db, untrimmed_db, offset_mv, codes |
| model_check | fit without the detector's transfer (P_OUT does not depend on it), the model's nearest code to each level, the model at those codes, and the whole PA on transistors at the same codes (`make compare`) | model_err_db, both P_OUT and the transistors' drain efficiency of each level |
| ook_model | fit, then 127 bits of PRBS7 at 1 Mb/s through the model, Gaussian-shaped (BT 0.5, 10 codes a bit, C1 from the table, EN off below the least code) and rectangular | sidelobe_db |
| logic | fit at tt, written as the PA table of the logic's behavioural PA | (the logic's figures) |

The model's untrimmed figure uses pa_ctrl's stored codes (1, 6 and 11), each held from reset
until its level is first searched.

## Results

From `signoff run signoff/dahpa.toml` in the clean-clone CI run of commit f454b3e, the run of
the README's results. The model is fitted from the extracted banks and stage (Magic's
extraction with parallel fingers and identical stacks merged) with lo_buf, bias_dac, det and
cmp as schematics, and model_check's transistor runs are the whole PA, core extracted.

| Corner | Codes of -4 / -6 / -8 dBm | Model P_OUT (dBm) | Transistors P_OUT (dBm) | model_err_db |
|---|---|---|---|---|
| tt | 5 / 9 / 15 | -4.24 / -6.02 / -8.14 | -4.17 / -5.96 / -8.10 | 0.069 |
| ss_hot | 2 / 6 / 11 | -4.01 / -6.06 / -7.94 | -4.13 / -6.15 / -8.04 | 0.123 |
| ss_cold | 3 / 7 / 12 | -4.03 / -6.01 / -8.07 | -4.11 / -6.07 / -8.12 | 0.080 |
| ff_cold | 6 / 11 / 17 | -3.98 / -5.82 / -7.95 | -3.90 / -5.77 / -7.91 | 0.080 |

The calibration on the model (cal_model, six fixed-seed samples at each corner) ends within
0.28 to 0.52 dB of the targets at tt, 0.38 to 0.73 dB at ss_hot, 0.70 to 1.15 dB at ss_cold
and 0.18 to 0.33 dB at ff_cold, against the specification's 1.5 dB. The worst, ss_cold sample
4, ends its -8 dBm search at code 15 and -9.15 dBm. Without calibration, pa_ctrl's stored codes
miss their levels by up to 1.81 dB at tt, 0.39 dB at ss_hot, 0.84 dB at ss_cold and 2.48 dB at
ff_cold (untrimmed_db, worst of the six samples); at tt they give about -2.2 / -4.7 / -6.6 dBm,
each above its level.

The Gaussian-shaped OOK's first sidelobe (1 to 2 MHz from the carrier) is 29.0 dB below its
main lobe, and the rectangular OOK's 13.2 dB: 15.8 dB apart.
