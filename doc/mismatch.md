# pa_full and model_check under mismatch

The whole IP at the full-power code was simulated with six fixed-seed mismatch samples at each
corner of CI, and model_check (the model's three level codes, then the whole PA on transistors
at those codes, with the sample's mismatch in both) with six samples at ss_hot, where full power
and so the -4 dBm level are least. The figures come from `make mismatch` (`signoff sim
mismatch/dahpa.toml pa_full model_check`, outside CI), run once on 2026-12-22 in the work tree of
commit 2026928. The CI run in the README is of commit 35081a5, whose only circuit change since
is bank_c1's VG and VH string (3 to 15 uA, the same ratio); these runs were not repeated on it. pa_stage, bank_c1 and
bank_c2 were simulated extracted, every other block as a schematic.

## pa_full

| Corner | P_OUT (dBm), nominal and samples | Efficiency (%), nominal and samples | VM (V), nominal and samples | H2 / H3 (dBc), worst sample |
|---|---|---|---|---|
| tt | -1.78; -1.79 to -1.76 | 33.06; 32.93 to 33.18 | 0.880; 0.876 to 0.888 | -28.7 / -19.1 |
| ss_hot | -3.32; -3.32 to -3.28 | 31.26; 31.17 to 31.36 | 0.778; 0.772 to 0.790 | -26.6 / -24.1 |
| ss_cold | -2.85; -2.85 to -2.82 | 33.88; 33.58 to 34.17 | 0.751; 0.742 to 0.765 | -27.0 / -22.7 |
| ff_cold | -1.07; -1.07 to -1.05 | 29.84; 29.70 to 29.98 | 0.967; 0.964 to 0.973 | -31.7 / -15.9 |

Every sample holds the specification's 20% with at least 9.7 points to spare, and the
project's -3.5 dBm with at least 0.17 dB. The spread is small at every corner: at most 0.6
points of efficiency, 0.05 dB of P_OUT and 23 mV of VM. VM sits at 0.46 (ss_cold) to 0.49 (tt,
ff_cold) of VDDPA.

The run on commit c8a25cc, before the bias DACs were fed from a beta multiplier and their
replicas were enlarged, gave 16.1 to 20.9% at ss_hot with VM from 0.902 to 1.058 V: three
samples of six below 20%. The replicas there were the smallest devices of the bias path, and
VM moved about 100 mV for 3 points of efficiency. The new replicas and feed move VBN and VBP by
4.7 and 3.3 mV (sigma, 30 seeds at ss_hot in a scratch deck of the bias DACs alone), against
about 12 and 6 mV before.

## model_check at ss_hot

| Run | -4 dBm code | P_OUT there, model / transistors (dBm) | -8 dBm code | P_OUT there, transistors (dBm) | model_err_db | Efficiency at the -8 dBm code (%) |
|---|---|---|---|---|---|---|
| nominal | 2 | -4.00 / -4.13 | 11 | -8.04 | 0.123 | 11.3 |
| samples 1 to 6 | 2 | -4.02 to -3.97 / -4.13 to -4.08 | 11 | -8.04 to -8.00 | 0.112 to 0.130 | 11.26 to 11.33 |

The model stays within 0.13 dB of the transistors at every sample, and the -4 dBm level is
reached at code 2 with every sample, 0.08 to 0.13 dB below its target on transistors. The
level row's worst case of the previous design (1.33 dB at ss_hot, where -4 dBm lay beyond that
sample's full power) does not arise: full power at ss_hot is now -3.3 dBm in every sample.
