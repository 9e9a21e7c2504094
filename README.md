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

RESULTS_TABLE

Plots (schematic, typical corner, from `make typ`-style runs of `signoff sim`):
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
