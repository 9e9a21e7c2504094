# DAHPA: 2.4 GHz push-pull power amplifier with tapped-capacitor level control (SKY130, 1.8 V)

DAHPA is the transmit power amplifier of the body-area-network radio of a wearable ECG
patch. It drives a 50 ohm load at 2.44 GHz from one 1.8 V supply (1.62 to 1.98 V, 0 to
70 C). It sets its output level, and shapes its pulses, by switching the capacitors of a
tapped-capacitor transformer: two binary 5-bit MIM banks, C1 from the drain node D to the
tap OUT and C2 from OUT to ground, with C1 following C2 through a fixed table so that the
tank stays tuned. At start-up it calibrates its -4, -6 and -8 dBm levels: a peak detector
and a StrongARM comparator compare the output with a reference, and a SystemVerilog binary
search finds the C2 code of each level.

```
 LO (50 ohm) --> lo_buf --> pa_stage --D--+-- coil 6.4 nH, Q 12 --VM--| C_bp |-- VSS
  EN -----------------^      ^  ^         +-- bank_c1 (C1) --OUT--+-- 50 ohm load
       NB[3:0] -> bias_dac --+  +-- bias_dac <- PB[3:0]           +-- bank_c2 (C2) -- VSS
                                                                  +-- det --DETP/DETN--> cmp --CMP--> pa_ctrl
                                            VCM, VREF (bench) ----+         CMP_CLK --^       (SystemVerilog)
 pa_ctrl --C2[4:0], C1[4:0] = table(C2)--> banks;  --EN, DET_EN, DET_RST, CMP_CLK--> analog
```

Cells (one subcircuit a file, hand-written SPICE on the kit's devices): `cells/lo_buf`,
`cells/pa_stage`, `cells/bias_dac` (two instances), `cells/bank_c1`, `cells/bank_c2`,
`cells/det`, `cells/cmp`; the level above in `top/dahpa.spice` (with the coil model, C_bp
and the VM divider). Logic: `rtl/pa_ctrl.sv`, with the C1 table `rtl/c1_table.svh`
written by `scripts/c1_table.py` from typical-corner bank simulations and the exact network
equations. Benches: plain ngspice decks in `benches/`; the FFT measurement in `meas/`.

## Results

Every figure below is from the schematic (kit devices with junction areas and estimated
wire loads; nothing is drawn or extracted yet), worst over the corners tt, ss_hot, ss_cold
and ff_cold. The table is the one that `signoff run signoff/dahpa.toml` wrote
(build/signoff/dahpa/spec/table.md) when `.ci/run` ran on a clean clone of commit eb39f31
on 2026-12-20. The first sixteen rows are the specification's, the rest the project's
own. Rows judged on extracted layout (efficiency, full-power P_OUT, model agreement) are
not signed off by a schematic figure.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Drain efficiency at the full-power code: P_OUT over output-stage supply power | at least 20 | 16.977 | % | ss_cold | 16.977 | 47.037 | missed on the schematic |
| P_OUT into 50 ohm at the full-power code | at least -6 | -10.419 | dBm | ss_cold | -10.419 | 0.58351 | missed on the schematic |
| P_OUT span across the C2 bank, full-power code to least-power code | at least 6 | 6.162 | dB | ss_cold | 6.162 | 9.6232 | met on the schematic |
| Worst calibrated level error of -4, -6 and -8 dBm, on the model, each mismatch sample at each corner | at most 1.5 |  | dB |  |  |  | not measured |
| Envelope error 50 ns after a full-range code step, both directions | at most 1 | 0.53827 | dB | ss_cold | 0.029033 | 0.53827 | met on the schematic |
| Total supply power at the full-power code | at most 8 | 4.7049 | mW | tt | 4.7049 | 4.7049 | met on the schematic |
| Model against transistors: worst P_OUT difference at the -4, -6 and -8 dBm codes | at most 0.5 |  | dB |  |  |  | not measured |
| Second harmonic at the full-power code | at most -30 | -17.977 | dBc | ss_cold | -28.757 | -17.977 | missed on the schematic (stretch) |
| Third harmonic at the full-power code | at most -30 | -15.3 | dBc | ff_cold | -30.784 | -15.3 | missed on the schematic (stretch) |
| Gaussian-shaped 1 Mb/s OOK (BT 0.5, 10x): first sidelobe below rectangular OOK | at least 6 |  | dB |  |  |  | not measured (stretch) |
| Whole IP on transistors with its logic: P_OUT after the -8 dBm start-up calibration, error from target | at most 1.5 | 0.0071305 | dB | tt | 0.0071305 | 0.0071305 | met on the schematic |
| The same calibration on transistors at every corner | at most 1.5 | 1.8155 | dB | ss_cold | 0.0071305 | 1.8155 | missed on the schematic |
| Self-checking bench of the calibration logic around the PA model: failed checks | at most 0 |  | checks |  |  |  | not measured |
| Outputs unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| Worst setup or hold slack of the routed logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the routed logic | at most 0 |  | violations |  |  |  | not measured |
| Worst \|Vgs\|, \|Vgd\|, \|Vds\| of every device in pa_stage, bank_c1 and bank_c2 at the full-power code | at most 1.98 | 1.9909 | V | ff_cold | 1.6265 | 1.9909 | missed on the schematic |
| Worst \|Vgs\|, \|Vgd\|, \|Vds\| of the same devices across the EN edge and both code steps | at most 1.98 | 2.0957 | V | ff_cold | 1.7443 | 2.0957 | missed on the schematic |
| P_OUT difference of pa_full's two successive 40-cycle windows: the figures are settled | at most 0.05 | 0.16783 | dB | ss_cold | 0.0011401 | 0.16783 | missed on the schematic |
| Stage NMOS Vgs - VT at the N DAC's default code: one code holds near VT at every corner | at least -0.1, at most 0.1 | -0.086314 | V | ss_cold | -0.086314 | -0.0045321 | met on the schematic |
| Stage PMOS Vsg - \|VT\| at the P DAC's default code: one code holds near VT at every corner | at least -0.1, at most 0.1 | 0.086117 | V | ff_cold | -0.069168 | 0.086117 | met on the schematic |
| Shift of the -8 dBm flip point with the committed tt reference: the detector-drift budget line | at least -0.45, at most 0.45 | -0.68936 | dB | ss_cold | -0.68936 | 0.30877 | missed on the schematic |
| Detector acquisition to 0.5 mV after its reset at the -8 dBm tone: within the logic's M = 4 cycles | at most 80 | 71.272 | ns | ss_hot | 17.601 | 71.272 | met on the schematic |
| Comparator decision at 0.5 mV after the strobe: within half a 50 MHz CMP_CLK period | at most 10 | 0.3594 | ns | ss_hot | 0.2081 | 0.3594 | met on the schematic |
| Right decisions of four: +-0.5 mV and +-2 mV through the detector | at least 4 | 4 | decisions | tt | 4 | 4 | met on the schematic |

At the typical corner (schematic): P_OUT -0.21 dBm at the full-power code, drain
efficiency 47.0%, total supply 4.70 mW; span 9.6 dB; the -8 dBm calibration on transistors
with the logic ends at code 23 and -8.007 dBm.

Plots (schematic, typical corner; `signoff sim signoff/dahpa.toml pa_step` and `cal_xtor`
at tt, drawn by scripts/plots.py, which writes them):
`docs/img/envelope_steps.png` (output envelope through EN turn-on and both full-range
code steps) and `docs/img/calibration.png` (the -8 dBm search on transistors with the
logic).

What is not met, or not built yet, is listed in `signoff/pending`, which CI prints.

## Commands

    make cal     # the main job: the -8 dBm start-up calibration, whole IP on transistors with
                 # the logic (d_cosim + Icarus), at the typical corner
    make test    # the tests: the measurement's tests, then signoff on every configuration

Both install what they use (Python packages from requirements.txt) and build what they
need (the logic for d_cosim, the benches' stress snippets). `make typ` runs pa_full at the
typical corner (P_OUT, efficiency, harmonics); `make table` rewrites the C1 table.

## Sign-off

The project needs `signoff` (installed on the machine; `signoff help`), which runs every
bench at every corner of the locked limits file and judges each row of the specification.
Its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending` with its reason; it is not a sign-off.
`.ci/run` installs what the project uses and runs `make test`.

## Documents

- `docs/review.md`: each design-review finding and the test or run that shows it.
- `docs/failures.md`: each design failure met, with its cause and fix.
