# pa_full under mismatch

The whole IP at the full-power code was simulated with six fixed-seed mismatch samples at tt
and at ss_hot, the corner with the least P_OUT in CI and, with ff_cold, the least efficiency.
The figures come from `make mismatch` (`signoff sim mismatch/dahpa.toml pa_full --corner
tt,ss_hot`, outside CI), run once on 2026-12-21 in the work tree of commit c8a25cc, whose
circuits are those of the CI run in the README. pa_stage, bank_c1 and bank_c2 were simulated
extracted, every other block as a schematic. The first line of each corner is the run without
mismatch.

| Run | P_OUT (dBm) | Efficiency (%) | Stage (mW) | VM (V) | H2 (dBc) | H3 (dBc) |
|---|---|---|---|---|---|---|
| tt | -2.97 | 22.52 | 2.244 | 0.981 | -20.5 | -21.0 |
| tt sample 1 | -2.91 | 22.45 | 2.282 | 0.970 | -21.2 | -20.5 |
| tt sample 2 | -2.93 | 22.63 | 2.251 | 0.968 | -21.1 | -20.7 |
| tt sample 3 | -3.02 | 22.49 | 2.217 | 0.990 | -19.9 | -21.5 |
| tt sample 4 | -3.22 | 22.00 | 2.166 | 1.029 | -18.1 | -22.9 |
| tt sample 5 | -3.08 | 22.39 | 2.198 | 1.003 | -19.2 | -22.0 |
| tt sample 6 | -2.99 | 22.52 | 2.233 | 0.980 | -20.6 | -21.1 |
| ss_hot | -4.49 | 20.29 | 1.752 | 0.927 | -20.0 | -26.7 |
| ss_hot sample 1 | -4.33 | 20.70 | 1.783 | 0.906 | -20.9 | -25.8 |
| ss_hot sample 2 | -4.37 | 20.86 | 1.752 | 0.902 | -20.8 | -26.0 |
| ss_hot sample 3 | **-4.67** | **19.76** | 1.728 | 0.946 | -19.4 | -27.5 |
| ss_hot sample 4 | **-5.75** | **16.07** | 1.655 | 1.058 | -16.9 | -32.2 |
| ss_hot sample 5 | **-4.91** | **18.90** | 1.709 | 0.977 | -18.4 | -28.5 |
| ss_hot sample 6 | -4.52 | 20.28 | 1.743 | 0.926 | -20.2 | -26.8 |

At tt the spread is small: P_OUT -3.22 to -2.91 dBm (sigma 0.11 dB) and efficiency 22.0 to
22.6% (sigma 0.22 points). At ss_hot it is large: P_OUT -5.75 to -4.33 dBm (sigma 0.53 dB)
and efficiency 16.1 to 20.9% (sigma 1.8 points). Three samples of six fall below the
specification's 20% there (19.8, 18.9 and 16.1%), because the nominal run has only 0.3
points of margin.

The efficiency follows VM. Each sample that loses efficiency has VM higher than the nominal
run, and sample 4 has VM at 1.06 V against 0.927 V. VM is set where the average currents of
the NMOS and PMOS balance, so a mismatch that moves the two gate drives apart moves VM.
Which devices carry most of it (the DAC strings and their replicas, the bias switches, the
output devices) has not been traced yet. The locked eff_full row is judged without mismatch,
so CI does not carry this case. It is listed in signoff/pending under mismatch.

The earlier run on commit 1cb67b0, with the stage as a schematic, gave 23.9 to 25.2% at tt
and 15.95 to 22.75% at ss_hot, one sample of six below 20%.
