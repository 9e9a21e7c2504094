# The range's crossings

The four corners of CI hold the slow devices at 1.62 V and the fast ones at 1.98 V, with the
passives following the devices. We also ran the blocks' short benches and pa_full at three
crossings of the specification's ranges, from the configuration crossings/dahpa.toml (outside
signoff/, so CI does not run it):

| Corner | Devices | Supply | Temperature | res and cap |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 V | 70 C | low |
| ss_passlow | ss | 1.62 V | 0 C | low |
| ff_passhigh | ff | 1.98 V | 0 C | high |

Slow devices at 1.62 V and 0 C with high passives is ss_cold, which CI runs. The figures
below come from `make crossings` (`signoff sim crossings/dahpa.toml lo_buf pa_stage bias_dac
banks det cmp pa_full --corner ff_hot_low,ss_passlow,ff_passhigh`), run once on 2026-12-21 in
the work tree of commit c8a25cc, whose circuits are those of the CI run in the README. pa_stage,
bank_c1 and bank_c2 were simulated extracted, every other block as a schematic. An earlier run
on commit 1cb67b0, before the stage was drawn, is summarised at the end.

## Results

| Row | Limit | ff_hot_low | ss_passlow | ff_passhigh |
|---|---|---|---|---|
| eff_full (%) | >= 20 | **19.4** | 23.7 | 23.7 |
| pout_full (dBm) | >= -6 | -5.13 | -5.29 | -0.72 |
| ptotal (mW) | <= 8, typical corner only | 5.30 | 4.73 | 9.20 |
| vstress_full (V) | <= 1.98 | 1.625 | 1.625 | **1.987** |
| drift_full (dB) | <= 0.05 | 0.0011 | 0.0019 | 0.0012 |
| h2 / h3 (dBc), stretch | <= -30 | -18.2 / -23.5 | -21.7 / -23.4 | -20.9 / -18.8 |
| bias_vt_n / bias_vt_p (V) | +-0.1 | -0.014 / +0.078 | -0.012 / -0.070 | -0.033 / +0.047 |
| lo_buf duty N / P (%) | 45 to 55 | 47.7 / 51.2 | 46.8 / 52.2 | 49.7 / 50.5 |
| lo_buf swing N / P (% of VDD) | >= 95 | 100 / 100 | 97 / 100 | 100 / 100 |
| drive_duty (%) | 48 to 52 | 48.6 | **52.4** | 49.5 |
| drive_dead_rise / fall (ps) | 0 to 10 | **5.6 / -8.7** | **17.3 / 5.8** | **6.1 / -10.7** |
| det_drift (dB) | +-0.45 | 0.281 | 0.035 | -0.156 |
| det_acq (ns) | <= 80 | 37.2 | 37.2 | 42.6 |
| cmp_decide (ns) / cmp_sign | <= 10 / 4 | 0.315 / 4 | 0.345 / 4 | 0.262 / 4 |

The pa_stage bench (lo_buf, the extracted pa_stage and both DACs into the full-power
network) gave 27.8, 34.0 and 29.3% with the buffer drawing 3.5, 3.3 and 5.4 mW.

## What the crossings show

- Every block keeps working at the three crossings. The headline row does not hold at all of
  them: at ff_hot_low (fast devices, 1.62 V, 70 C, low passives) the efficiency is 19.4%
  against 20%, with P_OUT at -5.13 dBm. Its cause has not been traced; it is not mended, and
  signoff/pending lists it under crossings.
- ff_passhigh is the only corner where the total supply passes 8 mW (9.2 mW, 5.4 mW of it in
  the buffer). The specification bounds the total at the typical corner only, so this is no
  miss, but it is the largest total seen.
- vstress_full at ff_passhigh (1.987 V) is the Vgd of bank_c1's bit-0 input inverter, the same
  mechanism as at ff_cold, and stays listed under vstress_full.
- One dead-time row misses at each crossing (rising edge 17.3 ps at ss_passlow, falling edge
  -8.7 and -10.7 ps at the fast ones), as at the corners of CI, and drive_duty misses at
  ss_passlow (52.4% against 52%; CI's worst is 51.97% at ss_cold). signoff/pending lists
  them under the dead-time rows and under crossings.
- det_drift reaches 0.28 dB at ff_hot_low, inside its 0.45 dB line.

The earlier run on commit 1cb67b0 (stage as a schematic, the detector before its start-up
and offset changes) gave 21.8, 25.1 and 26.6% efficiency, vstress_full 1.988 V at
ff_passhigh, drive_duty 52.2% at ss_passlow and dead times of -3.5 / -2.2 ps at ff_hot_low
and -1.1 / -5.3 ps at ff_passhigh.
