| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at the full-power code | at least 10 | 10.5 | dB | ss_hot | 10.5 | 12.5 | met on the schematic |
| Supply power at the full-power code | at most 5 | 4.6 | mW | ff_cold | 4 | 4.6 | met |
| Calibrated level error on the model | at most 1.5 | 0.8 | dB | ff_cold | 0.3 | 0.8 | met |
| Failed checks of the logic's bench | at most 0 |  | checks |  |  |  | not measured |
| Second harmonic, \|H2\| over the fundamental | at most -30 | -21 | dBc | tt | -25 | -21 | missed on the schematic (stretch) |
| Offset under mismatch | at least -0.1, at most 0.1 | 0.07 | V | tt sample 2 | -0.06 | 0.07 | met |
