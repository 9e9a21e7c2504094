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
banks det cmp pa_full --corner ff_hot_low,ss_passlow,ff_passhigh`) on a clean clone of commit
1cb67b0, run once on 2026-12-21. bank_c1 and bank_c2 were simulated extracted, every other
block as a schematic.
Since then the output stage has been drawn and is simulated extracted, and the detector's
bias and coupling have changed; these runs have not been repeated on that design.

## Results

| Row | Limit | ff_hot_low | ss_passlow | ff_passhigh |
|---|---|---|---|---|
| eff_full (%) | >= 20 | 21.8 | 25.1 | 26.6 |
| pout_full (dBm) | >= -6 | -4.53 | -4.62 | -0.05 |
| ptotal (mW) | <= 8, typical corner only | 5.12 | 4.66 | 9.00 |
| vstress_full (V) | <= 1.98 | 1.625 | 1.625 | **1.988** |
| drift_full (dB) | <= 0.05 | 0.0003 | 0.0008 | 0.0003 |
| h2 / h3 (dBc), stretch | <= -30 | -18.4 / -23.6 | -21.4 / -23.5 | -21.3 / -18.7 |
| bias_vt_n / bias_vt_p (V) | +-0.1 | -0.014 / +0.078 | -0.012 / -0.070 | -0.033 / +0.047 |
| lo_buf duty N / P (%) | 45 to 55 | 47.7 / 50.8 | 48.2 / 51.7 | 49.6 / 50.3 |
| lo_buf swing N / P (% of VDD) | >= 95 | 100 / 100 | 100 / 100 | 100 / 100 |
| drive_duty (%) | 48 to 52 | 48.5 | **52.2** | 49.4 |
| drive_dead_rise / fall (ps) | 0 to 10 | **-3.5 / -2.2** | 3.6 / 6.8 | **-1.1 / -5.3** |
| det_drift (dB) | +-0.45 | 0.302 | 0.079 | -0.177 |
| det_acq (ns) | <= 80 | 45.4 | 42.6 | 50.4 |
| cmp_decide (ns) / cmp_sign | <= 10 / 4 | 0.315 / 4 | 0.345 / 4 | 0.261 / 4 |

The pa_stage bench (lo_buf, pa_stage and both DACs into the full-power network) gave 27.9,
32.4 and 29.9% with the buffer drawing 3.3, 3.1 and 5.1 mW.

## What the crossings show

- Every block keeps working at the three crossings, and every row of the specification that
  CI judges at these corners holds there except the project's stress and drive-timing rows.
- ff_passhigh is the only corner where the total supply passes 8 mW (9.0 mW, 5.1 mW of it in
  the buffer). The specification bounds the total at the typical corner only, so this is no
  miss, but it is the largest total seen.
- vstress_full at ff_passhigh (1.988 V) is the Vgd of bank_c1's bit-0 input inverter, the same
  mechanism as at ff_cold, and stays listed under vstress_full.
- The dead-time rows miss at ff_hot_low and ff_passhigh as at tt and ff_cold. drive_duty
  misses at ss_passlow (52.2% against 52%); its cause has not been traced. Both are listed
  in signoff/pending.
- det_drift reaches 0.30 dB at ff_hot_low, inside its 0.45 dB line.
