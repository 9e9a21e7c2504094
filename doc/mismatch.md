# pa_full under mismatch

The whole IP at the full-power code was simulated with six fixed-seed mismatch samples at tt
and at ss_hot, the corner with the least efficiency and P_OUT in CI. The figures come from
`make mismatch` (`signoff sim mismatch/dahpa.toml pa_full --corner tt,ss_hot`, outside CI) on
a clean clone of commit 1cb67b0, run once on 2026-12-21. bank_c1 and bank_c2 were simulated
extracted, every other block as a schematic. The first line of each corner is the run
without mismatch.
Since then the output stage has been drawn and is simulated extracted, and the detector's
bias and coupling have changed; these runs have not been repeated on that design.

| Run | P_OUT (dBm) | Efficiency (%) | Stage (mW) | VM (V) | H2 (dBc) | H3 (dBc) |
|---|---|---|---|---|---|---|
| tt | -2.33 | 24.95 | 2.342 | 0.993 | -20.8 | -21.1 |
| tt sample 1 | -2.21 | 24.99 | 2.404 | 0.970 | -22.0 | -20.4 |
| tt sample 2 | -2.26 | 25.15 | 2.361 | 0.979 | -21.4 | -20.6 |
| tt sample 3 | -2.46 | 24.53 | 2.312 | 1.017 | -19.7 | -21.9 |
| tt sample 4 | -2.74 | 23.87 | 2.231 | 1.052 | -18.4 | -23.2 |
| tt sample 5 | -2.47 | 24.93 | 2.271 | 1.013 | -19.8 | -21.9 |
| tt sample 6 | -2.35 | 25.11 | 2.321 | 0.990 | -21.0 | -21.1 |
| ss_hot | -4.03 | 21.82 | 1.813 | 0.945 | -20.4 | -26.9 |
| ss_hot sample 1 | -3.72 | 22.75 | 1.867 | 0.901 | -22.0 | -25.5 |
| ss_hot sample 2 | -3.83 | 22.63 | 1.829 | 0.917 | -21.1 | -25.9 |
| ss_hot sample 3 | -4.45 | 20.14 | 1.780 | 0.994 | -18.9 | -28.8 |
| ss_hot sample 4 | **-5.78** | **15.95** | 1.656 | 1.101 | -17.3 | -33.8 |
| ss_hot sample 5 | -4.45 | 20.62 | 1.741 | 0.988 | -19.0 | -28.6 |
| ss_hot sample 6 | -4.05 | 21.96 | 1.794 | 0.942 | -20.7 | -27.0 |

At tt the spread is small: P_OUT -2.74 to -2.21 dBm (sigma 0.19 dB) and efficiency 23.9 to
25.2% (sigma 0.49 points). At ss_hot it is large: P_OUT -5.78 to -3.72 dBm (sigma 0.75 dB)
and efficiency 15.9 to 22.7% (sigma 2.5 points). One sample of six falls below the
specification's 20% there, and two more sit within 0.7 points of it.

The efficiency follows VM. Each sample that loses efficiency has VM higher than the nominal
run, and sample 4 has VM at 1.10 V against 0.945 V. VM is set where the average currents of
the NMOS and PMOS balance, so a mismatch that moves the two gate drives apart moves VM.
Which devices carry most of it (the DAC strings and their replicas, the bias switches, the
output devices) has not been traced yet. The locked eff_full row is judged without mismatch,
so CI does not carry this case. It is listed in signoff/pending under mismatch.
