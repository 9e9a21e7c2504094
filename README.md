# DAHPA: 2.4 GHz push-pull power amplifier with tapped-capacitor level control (SKY130, 1.8 V)

DAHPA is the transmit power amplifier of the body-area-network radio of a wearable ECG
patch. It drives a 50 ohm load at 2.44 GHz from one 1.8 V supply (1.62 to 1.98 V, 0 to
70 C). It sets its output level, and shapes its pulses, by switching the capacitors of a
tapped-capacitor transformer: two binary 5-bit MIM banks, C1 from the drain node D to the
tap OUT and C2 from OUT to ground, with C1 following C2 through a fixed table so that the
tank stays tuned. At start-up it calibrates its -4, -6 and -8 dBm levels: a peak detector
and a StrongARM comparator compare the output with a reference, and a SystemVerilog binary
search finds the C2 code of each level. The levels hold at the supply at which the search
ran, because P_OUT follows VDD squared, so the search is repeated after the supply moves.

```
 LO (50 ohm) --> lo_buf --> pa_stage --D--+-- coil 6.4 nH, Q 12 --VM--| C_bp |-- VSS
  EN -----------------^      ^  ^         +-- bank_c1 (C1) --OUT--+-- 50 ohm load
       NB[3:0] -> bias_dac --+  +-- bias_dac <- PB[3:0]           +-- bank_c2 (C2) -- VSS
                                                                  +-- det --DETP/DETN--> cmp --CMP--> pa_ctrl
                                            VCM, VREF (bench) ----+         CMP_CLK --^       (SystemVerilog)
 pa_ctrl --C2[4:0], C1[4:0] = table(C2)--> banks;  --EN, DET_EN, DET_RST, CMP_CLK--> analog
```

Each block is a hand-written SPICE subcircuit on the kit's devices, one a file in `cells/`:
lo_buf, pa_stage, bias_dac (two instances), bank_c1, bank_c2, det and cmp. The level above,
with the coil model, C_bp and the VM divider, is `top/dahpa.spice`. pa_stage, bank_c1 and
bank_c2 are drawn by the Magic scripts in `layout/`; each of pa_stage's devices and its cascode
is a series stack on one diffusion, its inner node uncontacted. Both bias DACs run from a
beta-multiplier feed that does not follow the supply (its start-up is the bias_startup bench). The logic is `rtl/pa_ctrl.sv`, with the C1 table
`rtl/c1_table.svh` written by `scripts/c1_table.py` from the extracted banks and stage at the
typical corner and the exact network equations. Benches are plain ngspice decks in `benches/`, and
the FFT measurement is in `meas/`. The Verilog-A envelope model is `model/dahpa_env.va`; the
Python in `model/` fits it at each corner from block simulations and runs the calibration, the
comparison with the transistors and the OOK spectra on it (doc/model.md). The logic's testbench
and reset test are in `tb/`, and its script through the stock OpenROAD flow is in `flow/`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | bias DACs, bank drivers, detector, comparator (1.62 to 1.98 V) |
| VDDLO | supply | LO buffer |
| VDDPA | supply | output stage (its power is the drain-efficiency denominator) |
| VSS | ground | |
| LO | input | 2.44 GHz LO, rail to rail, from a 50 ohm source |
| EN | input | runs the buffer and the stage (pa_en from the logic) |
| NB3..NB0, PB3..PB0 | input | gate-bias DAC codes, N and P (defaults 7 and 4) |
| C2_4..C2_0 | input | C2 code: 0 is full power, 31 least power |
| C1_4..C1_0 | input | C1 code, table(C2) from the logic |
| OUT | output | tap of the transformer, to the 50 ohm load |
| VCM, VREF | input | detector references (VREF - VCM per level in benches/levels.inc) |
| DET_EN, DET_RST, CMP_CLK | input | detector enable and reset, comparator strobe, from the logic |
| CMP | output | high when the output is above the level asked for |

## Results

The table below is the one that `signoff run signoff/dahpa.toml` wrote
(build/signoff/dahpa/spec/table.md) when `.ci/run` ran on a clean clone of commit f454b3e
on 2026-12-22, worst over the corners tt, ss_hot, ss_cold and ff_cold and over the six
mismatch samples where a row has them. The later commits change only the documents, the
datasheet (written from this run) and signoff/pending (its ci_cost row). In this run the core
(pa_stage, bank_c1 and bank_c2) was simulated from its extracted layout (Magic's extraction
with parallel fingers and identical stacks merged), and lo_buf, bias_dac, det and cmp from their schematics with junction areas and
estimated wire loads; signoff marks a figure "on the schematic" as long as any block of the run
is one. The model rows (level_cal, model_agree, ook_sidelobe) come from the envelope model
fitted in the same run from those blocks, and model_agree compares it with the whole PA on the
same netlists. The first sixteen rows are the specification's, the rest the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Drain efficiency at the full-power code: P_OUT over output-stage supply power | at least 20 | 29.827 | % | ff_cold | 29.827 | 33.841 | met on the schematic |
| P_OUT into 50 ohm at the full-power code | at least -6 | -3.3205 | dBm | ss_hot | -3.3205 | -1.0673 | met on the schematic |
| P_OUT span across the C2 bank, full-power code to least-power code | at least 6 | 10.288 | dB | ff_cold | 10.288 | 10.55 | met on the schematic |
| Worst calibrated level error of -4, -6 and -8 dBm, on the model, each mismatch sample at each corner | at most 1.5 | 1.1521 | dB | ss_cold sample 4 | 0.1798 | 1.1521 | met on the schematic |
| Envelope error 50 ns after a full-range code step, both directions | at most 1 | 0.059033 | dB | ss_cold | 0.028993 | 0.059033 | met on the schematic |
| Total supply power at the full-power code | at most 8 | 6.615 | mW | tt | 6.615 | 6.615 | met on the schematic |
| Model against transistors: worst P_OUT difference at the -4, -6 and -8 dBm codes | at most 0.5 | 0.1234 | dB | ss_hot | 0.0689 | 0.1234 | met on the schematic |
| Second harmonic at the full-power code | at most -30 | -26.994 | dBc | ss_hot | -32.403 | -26.994 | missed on the schematic (stretch) |
| Third harmonic at the full-power code | at most -30 | -15.998 | dBc | ff_cold | -24.436 | -15.998 | missed on the schematic (stretch) |
| Gaussian-shaped 1 Mb/s OOK (BT 0.5, 10x): first sidelobe below rectangular OOK | at least 6 | 15.847 | dB | tt | 15.847 | 15.847 | met on the schematic (stretch) |
| Whole IP on transistors with its logic: P_OUT after the -8 dBm start-up calibration, error from target | at most 1.5 | 0.35939 | dB | tt | 0.35939 | 0.35939 | met on the schematic |
| The same calibration on transistors at every corner | at most 1.5 | 0.35939 | dB | tt | 0.03314 | 0.35939 | met on the schematic |
| Self-checking bench of the calibration logic around the PA model: failed checks | at most 0 | 0 | checks | tt | 0 | 0 | met on the schematic |
| Outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met on the schematic |
| Worst setup or hold slack of the routed logic, slow and fast corners | at least 0 | 0.215 | ns | tt | 0.215 | 0.215 | met |
| Routing and DRC violations of the routed logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Worst \|Vgs\|, \|Vgd\|, \|Vds\| of every device in pa_stage, bank_c1 and bank_c2 at the full-power code | at most 1.98 | 1.9865 | V | ff_cold | 1.6253 | 1.9865 | missed on the schematic |
| Worst \|Vgs\|, \|Vgd\|, \|Vds\| of the same devices across the EN edge and both code steps | at most 1.98 | 2.2368 | V | ff_cold | 1.8888 | 2.2368 | missed on the schematic |
| P_OUT difference of pa_full's two successive 40-cycle windows: the figures are settled | at most 0.05 | 7.5652e-05 | dB | ss_cold | 3.172e-09 | 7.5652e-05 | met on the schematic |
| P_OUT at the full-power code with room above the -4 dBm level for its calibration | at least -3.5 | -3.3205 | dBm | ss_hot | -3.3205 | -1.0673 | met on the schematic |
| Drain efficiency at the full-power code under fixed-seed mismatch, each sample | at least 20 | 29.707 | % | ff_cold sample 6 | 29.707 | 31.347 | met on the schematic |
| Drain efficiency on transistors at the model's -8 dBm code (eff_4dbm_pct and eff_6dbm_pct printed beside it) | at least 15 | 8.0226 | % | ff_cold | 8.0226 | 11.298 | missed on the schematic (stretch) |
| Stage NMOS Vgs - VT at the N DAC's default code: one code holds near VT at every corner | at least -0.1, at most 0.1 | -0.017293 | V | ff_cold | -0.017293 | 0.017267 | met on the schematic |
| Stage PMOS Vsg - \|VT\| at the P DAC's default code: one code holds near VT at every corner | at least -0.1, at most 0.1 | -0.06477 | V | ss_hot | -0.06477 | 0.023558 | met on the schematic |
| LO buffer N drive output: duty cycle at mid-rail, pa_stage as load | at least 45, at most 55 | 45.369 | % | ss_hot | 45.369 | 48.029 | met on the schematic |
| LO buffer P drive output: duty cycle at mid-rail, pa_stage as load | at least 45, at most 55 | 51.959 | % | ss_cold | 50.541 | 51.959 | met on the schematic |
| LO buffer N drive output: swing between the rails | at least 95 | 100 | % of VDD | tt | 100 | 100 | met on the schematic |
| LO buffer P drive output: swing between the rails | at least 95 | 100 | % of VDD | tt | 100 | 100 | met on the schematic |
| Common duty at the stage gates: mean of the NMOS on-window and the PMOS off-window | at least 48, at most 52 | 51.275 | % | ss_cold | 49.261 | 51.275 | met on the schematic |
| Dead time at the stage gates, PMOS off to NMOS on (negative: both conduct) | at least 0, at most 10 | 13.29 | ps | ss_cold | 3.23 | 13.29 | missed on the schematic |
| Dead time at the stage gates, NMOS off to PMOS on (negative: both conduct) | at least 0, at most 10 | -2.71 | ps | ff_cold | -2.71 | -1.04 | missed on the schematic |
| Shift of the -8 dBm flip point with the committed tt reference: the detector-drift budget line | at least -0.45, at most 0.45 | -0.22833 | dB | ss_cold | -0.22833 | 0.10478 | met on the schematic |
| Detector acquisition to 0.5 mV after its reset at the -8 dBm tone: within the logic's M = 4 cycles | at most 80 | 65.517 | ns | ss_hot | 51.176 | 65.517 | met on the schematic |
| Comparator decision at 0.5 mV after the strobe: within half a 50 MHz CMP_CLK period | at most 10 | 0.3948 | ns | ss_hot | 0.2624 | 0.3948 | met on the schematic |
| Right decisions of four: +-0.5 mV and +-2 mV through the detector | at least 4 | 4 | decisions | tt | 4 | 4 | met on the schematic |
| Shift of the -8 dBm flip point under mismatch, det and cmp together, with the committed tt reference: the offsets' budget line. The bench turns its offset_mv into dB through the held slope, 20 log10(1 - offset / (slope x 125.9 mV)), so 0.3 dB is about 2 mV at tt. Away from tt the figure also carries the corner's drift | at least -0.3, at most 0.3 | 0.20344 | dB | ss_hot sample 4 | -0.19178 | 0.20344 | met on the schematic |
| Input-referred rms noise of det and the comparator's preamplifier, a .noise estimate of a clocked circuit: at most a third of the 0.5 mV that the last -8 dBm decisions ask for, so such a decision is wrong less than 0.14% of the time | at most 167 | 145.24 | uV | ss_hot | 121.84 | 145.24 | met on the schematic |
| Worst start-up of the detector's sink bias, until its current stays within 10% of its final value: a 10 us supply ramp from zero, EN rising with the supply up, and the loop at zero current with EN high. The logic holds det_en high for N_START = 8 cycles (160 ns) before its first reset | at most 120 | 72.418 | ns | ff_cold | 44.734 | 72.418 | met on the schematic |
| Least settled current of one detector sink unit over the three starts, against 2.5 uA by design: acquisition, droop and the replica's temperature term rest on it | at least 1.8, at most 3.5 | 2.1461 | uA | ss_cold | 2.1461 | 2.9094 | met on the schematic |
| Largest current of the start-up device after the three starts, under 0.4% of a 2.5 uA branch, so that it does not load the loop | at most 10 | 0.00070931 | nA | ss_hot | 7.7676e-06 | 0.00070931 | met on the schematic |
| Worst start-up of the bias DACs' feed, until both feed currents stay within 10% of their final values: a 10 us supply ramp from zero, a 1 ns supply step, and both loops at zero current with the supply up. The logic holds pa_en high for N_START = 8 cycles (160 ns) before its first decision | at most 120 | 116.25 | ns | ss_hot | 82.272 | 116.25 | met on the schematic |
| Least settled feed current of the two bias DACs over the three starts, against 20 uA by design: the code step and the replicas' distance from VT rest on it | at least 14, at most 28 | 16.535 | uA | ss_cold | 16.535 | 23.7 | met on the schematic |
| Largest current of the two start-up devices after the three starts, under 0.1% of a 10 uA branch, so that they do not load the loops | at most 10 | 0.0014064 | nA | ss_hot | 1.299e-05 | 0.0014064 | met on the schematic |

Without calibration, pa_ctrl's stored codes miss their levels by up to 2.48 dB (cal_model,
model, at ff_cold sample 4).

The three drawn blocks end SIGNOFF PASS in their own configurations (DRC, LVS, extraction
and one row each, extracted, same run):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smallest step of the series C1 between successive codes over the mean step, with bank_c2, the detector input and 50 ohm at OUT | at least 0.5 | 0.53953 | LSB | ff_cold | 0.53953 | 0.87384 | met |
| Smallest step of C2 between successive codes over the mean step, loaded by bank_c1, the detector input and 50 ohm | at least 0.5 | 0.94581 | LSB | ff_cold | 0.94581 | 0.95797 | met |
| Stage drain efficiency into the full-power network: P_OUT over the stage's supply power | at least 20 | 33.304 | % | ss_hot | 33.304 | 34.788 | met |

The whole IP ends SIGNOFF OPEN with every failure in signoff/pending, and its four planted
faults were all caught. At the typical corner (same run, core extracted): P_OUT
-1.78 dBm at the full-power code, drain efficiency 33.0%,
total supply 6.62 mW (buffer 4.26 mW, stage
2.01 mW); span 10.55 dB; the -8 dBm calibration on
transistors with the logic ends at code 14 and -7.64 dBm.
The stacked stage puts 119.5 fF on D at tt (`signoff sim signoff/pa_stage.toml pa_stage_cd`).
Where the stage's power goes, before and after its cascodes were stacked, is in
doc/loss_budget.md.

The datasheet (doc/datasheet.md) is written by `make datasheet` from the same run, with its
plots: P_OUT and drain efficiency against the C2 code at every corner (model lines, transistor
points), the envelope through the EN edges and code steps and the -8 dBm search on
transistors at tt, and the OOK spectra on the model. Layouts: doc/img/pa_stage.png,
doc/img/bank_c1.png and doc/img/bank_c2.png (`make layout-png`). doc/img/envelope_steps.png
and doc/img/calibration.png are the same two transistor plots from the CI run of 4641f12,
before the stage was stacked.

CI (`.ci/run` on a clean clone of f454b3e, the run above) took 36 minutes on this machine's 8
cores (257.6 CPU-minutes, from `/usr/bin/time`), with the whole IP's sign-off 28.6 minutes and
its planted faults 6.9 minutes. One `signoff sim signoff/dahpa.toml pa_full --corner tt
--samples 0` alone on the same machine took 134.7 s of CPU time (131.9 and 133.2 s on two more
runs), so CI's cost is 115 pa_full runs, over the project's budget of 100; signoff/pending lists
it. The circuits, benches and configurations are those of the CI run of 35081a5 but for
comments; that run took 269 CPU-minutes against a 176.7 s pa_full on the machine that ran it, a
ratio of 91, so with the same circuits the ratio moved by about a quarter between the two runs.
By the run folders' times, cal_xtor at its four corners (about 6400 s), cal_model's 24 fits
(3500 s), pa_full with eff_mc's samples (2300 s), pa_step (2000 s) and model_check (1300 s) take
most of it.

What is not met, or not built yet, is listed in `signoff/pending`, which CI prints.

## Commands

    make cal     # the main job: the -8 dBm start-up calibration, whole IP on transistors with
                 # the logic (d_cosim + Icarus), at the typical corner, then the three levels
                 # on the envelope model at every corner and mismatch sample
    make test    # the tests: the Python tests, then signoff on every configuration

Both install what they use (Python packages from requirements.txt) and build what they
need (the logic for d_cosim, the compiled model, the benches' stress snippets, the layouts
and the netlists that the whole IP simulates for them).
Other targets:

| Target | What it does |
|---|---|
| `make typ` | pa_full at the typical corner: P_OUT, efficiency, harmonics |
| `make model` | fits the envelope model at every corner from block simulations |
| `make compare` | the model against the whole PA on transistors at its three level codes, every corner |
| `make ook` | Gaussian-shaped and rectangular 1 Mb/s OOK through the model at tt |
| `make logic` | the logic's self-checking bench and reset test in Icarus (build/logic) |
| `make flow` | pa_ctrl through the stock OpenROAD flow, sky130hd, slow and fast corners (build/flow) |
| `make datasheet` | writes doc/datasheet.md and its plots from a signoff run (`RUN=folder`, default build/signoff/dahpa) |
| `make layout`, `make extract` | draws pa_stage, bank_c1 and bank_c2 in Magic into build/layout, and extracts them (build/extracted, and merged into build/netlist) |
| `make layout-png` | writes the layout plots doc/img/pa_stage.png, bank_c1.png and bank_c2.png |
| `make table` | rewrites the C1 table from the extracted banks and the extracted stage's capacitance at D, at tt |
| `make crossings` | the blocks' benches and pa_full at every crossing of process, supply and temperature that CI does not run, and with the passives against the devices, outside CI |
| `make mismatch` | pa_full under fixed-seed mismatch at every corner, and model_check with six samples at ss_hot, outside CI |

## Sign-off

The project needs `signoff` (installed on the machine; `signoff help`), which runs every
bench at every corner of the locked limits file and judges each row of the specification.
`signoff/dahpa.toml` holds the whole IP; `signoff/pa_stage.toml`, `signoff/bank_c1.toml` and
`signoff/bank_c2.toml` hold the drawn blocks (DRC, LVS, extraction and one row each). The
whole IP simulates each drawn block from Magic's extraction (`signoff extract` through the
block's own configuration) with its parallel fingers, and the output stage's identical
cascode stacks, merged into one instance each by `scripts/parallel.py` (m = mult = fingers,
so that the kit's mismatch term scales as for separate fingers, under the schematic's instance
names), which signoff takes as the project's own extraction: it must match the schematic and
hold at least half of the capacitance that Magic finds. The
model's benches (cal_model, model_check, ook_model) and the logic's (logic, flow) are
commands that signoff runs at each corner, or once where no corner bears on them; each fits
or simulates what it needs itself. Five planted faults, each a patch that signoff applies to
a copy, must each fail their row: a swapped bias pair (eff_full), a miswired LO predriver
(pout_full), bank_c1's code bus wired in reverse in the top level (model_agree), a search that
keeps a bit on the wrong comparator polarity (logic_bench), and, in bank_c1's configuration,
a switch row drawn with its sources on VSS (LVS).
Its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending` with its reason; it is not a sign-off.
`.ci/run` installs what the project uses and runs `make test`.

## Documents

- `doc/datasheet.md`: the datasheet, written by `make datasheet` from a signoff run.
- `doc/model.md`: the envelope model, its fit and the benches that run on it.
- `doc/design_review.rst`: every design-review finding with its severity, fix and the run
  that covers it.
- `doc/failures.md`: each design failure met, with its cause and fix.
- `doc/crossings.md`: the blocks and pa_full at the range's crossings, outside CI.
- `doc/mismatch.md`: pa_full and model_check under fixed-seed mismatch, outside CI.
- `doc/loss_budget.md`: where the output stage's power goes, before and after its cascodes were stacked.
