# The range's crossings

The four corners of CI hold the slow devices at 1.62 V and the fast ones at 1.98 V, with the
passives following the devices. The configuration crossings/dahpa.toml (outside signoff/, so CI
does not run it) adds every other combination of process, supply and temperature, with the
passives following the devices, and two corners with the passives against them:

| Corner | Devices | Supply | Temperature | res and cap |
|---|---|---|---|---|
| tt_low_cold, tt_low_hot | tt | 1.62 V | 0, 70 C | typical |
| tt_high_cold, tt_high_hot | tt | 1.98 V | 0, 70 C | typical |
| ss_high_cold, ss_high_hot | ss | 1.98 V | 0, 70 C | high |
| ff_low_cold, ff_hot_low | ff | 1.62 V | 0, 70 C | low |
| ff_high_hot | ff | 1.98 V | 70 C | low |
| ss_passlow | ss | 1.62 V | 0 C | low |
| ff_passhigh | ff | 1.98 V | 0 C | high |

The figures below come from `make crossings` (`signoff sim crossings/dahpa.toml lo_buf pa_stage
bias_dac banks det cmp pa_full --corner ... --samples 0`), run once on 2026-12-22 in the work
tree of commit 2026928. The CI run in the README is of commit 35081a5, whose only circuit change since
is bank_c1's VG and VH string (3 to 15 uA, the same ratio); these runs were not repeated on it. pa_stage, bank_c1
and bank_c2 were simulated extracted, every other block as a schematic.

## Results

pa_full at the full-power code, and the drive and detector rows:

| Corner | eff_full (%) | pout_full (dBm) | ptotal (mW) | vstress_full (V) | VM (V) | h2 / h3 (dBc) | dead rise / fall (ps) | drive_duty (%) | det_drift (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt_low_cold | 34.0 | -2.99 | 5.08 | 1.625 | 0.769 | -29.5 / -20.7 | **11.3** / **-2.5** | 50.4 | -0.087 |
| tt_low_hot | 31.7 | -3.44 | 5.16 | 1.625 | 0.784 | -26.5 / -22.3 | **10.0** / **-2.2** | 50.0 | 0.104 |
| tt_high_cold | 32.9 | -0.51 | 8.24 | **1.987** | 0.973 | -31.5 / -17.5 | 6.8 / **-2.4** | 50.0 | -0.074 |
| tt_high_hot | 31.4 | -0.92 | 8.30 | **1.987** | 0.981 | -27.7 / -19.4 | 6.2 / **-2.5** | 49.9 | 0.112 |
| ss_high_cold | 34.1 | -0.11 | 8.37 | **1.987** | 0.971 | -31.2 / -19.0 | 8.3 / **-2.4** | 50.3 | -0.215 |
| ss_high_hot | 31.9 | -0.60 | 8.39 | **1.987** | 0.983 | -28.1 / -20.8 | 7.5 / **-2.5** | 50.1 | -0.025 |
| ff_low_cold | 31.1 | -3.43 | 5.11 | 1.625 | 0.770 | -30.0 / -18.6 | 6.3 / **-3.0** | 49.3 | 0.092 |
| ff_hot_low | 29.9 | **-3.89** | 5.16 | 1.625 | 0.787 | -26.1 / -20.9 | 7.6 / **-4.0** | 49.1 | 0.277 |
| ff_high_hot | 29.4 | -1.48 | 8.22 | **1.986** | 0.978 | -27.4 / -18.1 | 4.4 / **-3.8** | 49.2 | 0.285 |
| ss_passlow | 30.6 | **-4.08** | 4.85 | 1.625 | 0.764 | -28.9 / -21.7 | 9.1 / **-5.1** | 51.3 | 0.066 |
| ff_passhigh | 33.8 | 0.40 | 8.81 | **1.987** | 0.959 | -31.7 / -17.2 | 4.8 / **-1.7** | 49.2 | -0.187 |

Every block bench kept working: bias_vt_n and bias_vt_p stay within -0.053 to +0.049 V,
lo_buf's duty within 46.2 to 52.1% and its swing at 100% of VDD, det_acq at most 66.3 ns and the
comparator decides within 0.40 ns with four right decisions at every crossing.

## What the crossings show

- The headline holds with margin everywhere: the least efficiency is 29.4% (ff_high_hot). The
  19.4% that ff_hot_low gave before the output stage was stacked is now 29.9%.
- The project's full-power margin row (pout_margin, at least -3.5 dBm) misses at the two
  corners that pair 1.62 V with low MIM capacitance: ff_hot_low (-3.89 dBm) and ss_passlow
  (-4.08 dBm). The C1 table does not follow the MIM corner, so the tank is detuned by about 5%
  there, on top of the low supply. The specification's row (-6 dBm) holds at both, and the -4 dBm
  level stays reachable from code 0 there (within the level row's 1.5 dB). It is not mended, and
  signoff/pending lists it under crossings.
- vstress_full reaches 1.987 V at every 1.98 V corner, bank_c1's bit input inverter as at
  ff_cold; it stays listed under vstress_full.
- The falling dead time is negative at every crossing (-1.7 to -5.1 ps) and the rising one
  passes 10 ps at both tt corners at 1.62 V, as at the corners of CI; the dead-time rows list
  them.
- The total supply passes 8 mW at every 1.98 V corner (8.2 to 8.8 mW). The specification bounds
  it at the typical corner only.

Earlier records: the run on commit c8a25cc (three crossings, unstacked stage) gave 19.4% at
ff_hot_low, and the run on commit 1cb67b0 (stage as a schematic) 21.8, 25.1 and 26.6% at
ff_hot_low, ss_passlow and ff_passhigh.
