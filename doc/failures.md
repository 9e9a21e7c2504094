# Design failures and their fixes

Each failure met while the blocks were designed and put together, with its cause and fix.
Figures are from schematic simulations, by `signoff sim` of the bench named (or of the
block's design bench) at the typical corner unless a corner is named.

## Output stage and LO buffer

- **Push-pull unbalanced.** With PMOS:NMOS width at 3:1, VM sat at 0.71 V, D clipped at VSS,
  H2 was -15 dBc and the PMOS |Vgd| reached 2.02 V at tt. Fix: 5:1 (160 / 32 um), which
  centres VM near 0.90 V.
- **Not settled 200 ns after EN rose (0.14 dB).** 2 pF bias decaps recharged through 50 to
  120 kOhm of DAC output resistance. Fix: a lower-resistance P-side DAC output and decaps
  sized for equal N and P recovery (1 pF on VBN, 0.2 pF on VBP).
- **PMOS |Vgd| of 2.09 V for about 30 ns after EN rose.** The clamps had pulled the DAC
  outputs to the rails and the P side recovered more slowly, so the NMOS ran while the PMOS
  gate was still above VDD. Fix: equal N and P recovery time constants.
- **Coupling-cap charge off by about VDD at each restart.** With lo_buf static at a rail
  while EN was low, one gate went to about VDD + 0.9 V at the first LO edge. Fix: lo_buf's
  output is three-stated with EN low and held at VDD/2 by a res_high_po divider.
- **lo_buf's output bottomed at 0.50 V at ss_hot (P_OUT -5.6 dBm).** The series-pfet NOR
  predriver was too weak. Fix: NOR pull-up 2 x 8 um and output NMOS 15 um (0.18 V, -3.4 dBm).
- **A hand-built ss_hot header loaded the ff transistor parameters**, so ss_hot looked like
  -3.2 dBm. Fix: corners are taken only from `signoff sim`.
- **DAC top code too low.** A 1 um nfet replica topped out at VT + 0.09 V. Fix: 0.5 um,
  which reaches VT + 0.14 V.

## Banks and the C1 table

- **ngspice vectors lost across analyses (banks bench).** Vectors made with `let` before an
  `ac` run vanish with the new plot, so the code loop lost its values. Fix: loop with
  `foreach` and carry values in `set` string variables.
- **C2 off-state loss tripled.** Switch gates driven straight from the inverters carried RF
  through Cgd into the driver's resistance. Fix: a res_high_po gate feed for each bit.
- **C_bp left out of the table's network.** The 30 pF in series with the coil detuned the tank
  by 3 to 9 degrees against the table. Fix: C_bp is part of the exact network (`--cbp`).
- **Shunt loss of C1's off units ignored.** The table's R' at C2 = 31 came out 10% high. Fix:
  the banks bench prints the shunt conductance that bank_c1 adds at D and at OUT, and the
  table uses it.
- **Slow re-bias of C2's off bottom plates.** With a high-value VDD/3 divider they recharged
  through about 130 kOhm and dipped to -10 mV at ss_cold. Fix: a source follower from 0.62 VDD.
- **C1 table ran off the ends of the bank.** The off units' shunt at D and C_bp moved the
  tuning point. Fix: fixed C1 MIM re-centred (15.9 um) and the LSB widened to 6.7 fF.

## Detector and comparator

- **pfet threshold higher than assumed.** pfet_01v8 at L >= 0.35 um has |VT| of 1.0 to
  1.06 V, so a PMOS preamplifier at a 0.45 V input left its tail 0.15 V. Fix: an NMOS
  preamplifier, and DETP raised to about VCM - 0.5 V (followers with their bodies on their
  sources).
- **Follower gate load about 0.24 pF.** With a 0.59 pF coupling cap the coupling was only 0.68
  to 0.70. Fix: 1.36 pF coupling cap and short, wide followers (coupling 0.86). This loads OUT
  with about 0.2 pF instead of the plan's 85 fF: the C1 table counts it.
- **LO leakage on the hold node.** 17 to 30 mV peak to peak through the follower's Cgs. Fix: a
  2 ns RC filter between the hold node and DETP.
- **Latch kick on the preamplifier outputs.** 0.4 V kicks took the cascodes out of saturation
  and moved DETP by 0.2 mV. Fix: a smaller latch pair and 64 fF on each preamplifier output
  (now 0.024 mV).
- **Net-name collision in the comparator.** The SR latch's Q was also the StrongARM's inner
  node Q, so the latch always decided one way. Fix: the latch nets renamed LQ and LQB.
- **Acquisition time read wrong.** At ff_cold 1.25 mV of ripple kept crossing the 0.5 mV band
  (100 ns read). Fix: the bench measures on the ripple's troughs.

## Bias DAC

- **Bias DACs took 60% of the whole-circuit simulation time.** Each 16-tap transmission-gate
  tree held 70 devices, which ngspice evaluates at every time step although they never move:
  140 of the 283 devices of the whole IP. A 30 ns pa_full slice took 31 s, 12.6 s without
  them; the calibration bench would not fit 10 minutes. Fix: the string's fraction is set by
  shorting binary-weighted segments above and below the output with complementary
  transmission gates (26 devices), which keeps the string's current constant and the
  transfer linear.
- **String node names clashed with the bit pins.** Nodes b1 to b4 of the string were the pins
  B1 to B3 (SPICE names ignore case), which drove the output to a rail. Fix: renamed.

## Integration

- **pa_step's settled levels took in the next step.** The last envelope cycle "before" a
  step was chosen by its centre, so a cycle that ended after the step counted; a test
  with a known envelope read the span 0.05 dB low. Fix: only whole cycles that end by the
  next event count, for the settled levels, the settling error and the EN turn-on alike.

- **The stress figure missed 17 devices.** Its netlist reader kept ngspice's inline '$'
  comments as words, so every MOS line that carried one (the bank_c1 switches among them)
  was read as some other subcircuit and left out. Fix: inline comments are stripped as
  ngspice strips them, with a known-answer test; pa_step's figure at tt rose from 1.89 to
  1.92 V (a bank_c2 device).

- **C1 table off the end of its bank.** The detector loads OUT with about 0.23 pF (not the
  plan's 85 fF) and the stage puts about 130 fF at D: with the table made for 85 fF and
  150 fF, the full-power code needed more C1 than the bank had. Fix: bank_c1's fixed MIM
  from 15.9 to 16.3 um, and the table regenerated with the measured loads.
- **Every clock rise counted twice in the co-simulated logic.** The adc_bridges had an
  undefined band between 30% and 70% of VDD, so each clock edge went 0 -> X -> 1, two
  posedges; the search ran at twice its planned rate. Fix: the input bridges switch at
  VDD/2 with no undefined band, as a logic input does.
- **Planted fault not caught.** Swapping the two gate-bias nets at pa_stage raised ptotal
  at tt only from 4.70 to 7.32 mW (limit 8 mW): the AC-coupled drive dominates the stage's
  bias. The fault stays as a listed miss; a second circuit fault (lo_buf's predriver phase:
  full-power P_OUT falls to -14.6 dBm at tt, below the -8 dBm level) is aimed at func_tt.

- **d_cosim maps a vector's first port to its top bit.** With the bench's ports listed from
  bit 0 up, the logic's reset sat on a code input and nothing ran. Fix: the cal_xtor bench
  lists both vectors from the top bit down, as the wrapper's comment says.

## Drive at the corners

Figures are from `signoff sim signoff/dahpa.toml BENCH --corner CORNER` (banks extracted
where pa_full is named), or from plain ngspice runs of the same decks with every block as a
schematic where a run is marked "schematic banks".

- **The whole PA collapsed at ss_cold.** The NAND and NOR predrivers with stacked devices
  could not drive 20 and 15 um at 2.44 GHz at 1.62 V and 0 C, so lo_buf ran 0.57 to 1.64 V
  and the NMOS was under-driven (P_OUT -10.4 dBm, 17%). Fix: separate N and P drives from one
  common node through clocked inverters of one topology, sized at ss_cold (P_OUT -2.4 dBm,
  33.7% at ss_cold, schematic banks).
- **First resized chain ran 61 to 68% duty at ss_cold.** The NAND's single pull-up and the
  stacked pull-ups of the clocked inverters were slow. Fix: wider pull-ups.
- **An nfet-only bias switch on VBP rectified the gate swing.** At ss_cold it is barely on
  and the P gate sat 0.21 V above VBP. Fix: a wide low-VT transmission gate (10 to 25 mV
  left at ss_cold).
- **Bias DAC codes out of order at ss_cold** (a 0.1 V jump between codes 7 and 8). The
  standard transmission gates are off at mid-rail there. Fix: low-VT shorting gates.
- **D passed the rails at ff_cold** (2.01 to 2.08 V), so every device from D to a rail saw
  more than 1.98 V. Fix: cascodes with their gates from a divider 0.083 and 0.917 of VDDPA.
  Cost: efficiency at ss_cold from 48 to 33.7% (schematic banks); wider cascodes (12 and 60
  fingers) gave 28.2% and were not kept.
- **Gate clamps engaged before lo_buf went idle.** The P gate was pushed 0.76 V above VDD at
  the EN fall (2.74 V across the clamp). Fix: the clamps engage about 1 ns after EN falls.
- **lo_buf went idle slowly.** A 0.42 um idle clamp and a minimum EN inverter let the P gate
  kick to 2.04 V. Fix: a larger EN inverter and 2 um idle clamps.
- **Bias switches on the delayed control.** For about 10 ns at ss_cold the gates drew VBN
  down 38 mV and VBP up 89 mV. Fix: the switches open on EN itself, and VBP's decap is 1 pF.
- **Control inverters overshot their rails at EN edges** (enb at -0.146 V, 2.126 V across a
  device at ff_cold). Fix: they run between the cascode gate rails.
- **pa_step with two EN edges ran too long.** About 15 minutes with schematic banks, past
  30 minutes with extracted banks. Fix: the schedule is cut to 920 ns and the bench is
  allowed 60 minutes.
- **Dead time at the stage gates misses its window at tt and ff_cold.** The P DAC's error
  runs from -0.085 V at ss_cold to +0.066 V at ff_cold and moves the PMOS window by about
  6 ps an edge. Four sizings were tried before the committed one (rise and fall dead time
  in ps, lo_buf bench):

  | Sizing | ss_cold | ff_cold | tt |
  |---|---|---|---|
  | symmetric | 5.5 / 2.3 | -5.0 / -9.6 | -3.8 / -5.2 |
  | N pull-up 6 um, P 40 um | 9.5 / 18.2 | -1.0 / -1.9 | not run |
  | stronger N pull-down, weaker P pull-down | 8.3 / 19.3 | -2.8 / 5.2 | not run |
  | N pull-down 3.4 um | 7.6 / 12.5 | not run | -1.5 / 2.8 |
  | as committed | 7.1 / 9.5 | -2.9 / -5.8 | -2.0 / -0.2 |

  Not fixed: it needs a P replica that sees about VDD/2 across it, or a feed current that
  does not follow VDD.
- **Device stress at ff_cold.** vstress_full 2.012 V without cascodes and 2.005 V with them
  but full-rail control; now 1.9865 V, in bank_c1's bit-2 input inverter. vstress_step
  2.743 V with clamps engaging at once, 2.126 V with full-rail control, now 2.086 V, in
  bank_c2's bit-0 driver at the 31 -> 0 step (pa_step at ff_cold, schematic banks). Not
  fixed.

## Detection chain, second pass

Figures are from `signoff sim signoff/dahpa.toml BENCH --corner CORNER` (with `--samples 6`
for det_offset), schematic.

- **Drift of the -8 dBm flip point, -0.69 dB at ss_cold.** The sinks' current followed VDD,
  the nfet threshold and the resistor; even an ideal constant current left -0.56 dB there
  from the rectifier's temperature term. Fix: a weak-inversion beta multiplier for the sinks
  (n UT ln 4 / R) and replica sinks of 3 units against the follower's 2, which cancel most
  of the temperature term: -0.27 dB at ss_cold, +0.17 dB at ff_cold.
- **Flip point spread about 0.8 dB from ss_cold to ff_cold.** The follower couples about a
  quarter of the gate swing onto the hold node, and a MIM hold cap moved with the MIM corner
  in step with the coupling cap. Fix: nfet hold caps (0.45 dB).
- **Noise 182 uV at tt.** The preamplifier's bandwidth was too wide with 64 fF outputs.
  Fix: larger output caps.
- **Larger outputs read late.** 0.2 pF outputs gave a -0.85 mV systematic offset at the
  80 ns read. Fix: 0.13 pF (-0.45 mV, 129 uV of noise).
- **Chain offset sigma about 1.5 mV.** Minimum-size latch devices behind a preamplifier gain
  of only about 10. Fix: larger latch devices and a larger input pair (0.54 to 0.71 mV).
- **Comparator bench steps off by 17 mV.** With the replica at 1.5 times the current, the
  fixed +-0.5 mV inputs of the cmp bench were wrong. Fix: the bench measures the no-tone
  level first and steps around it.
- **Offset row over its line at ff_cold** (0.313 dB against 0.3 dB at the worst of six
  samples). The figure is taken against the committed tt reference, so it carries the
  corner's drift (+0.17 dB) besides the offset, and at ff_cold that drift is almost all the
  coupling ratio following the MIM corner (0.861 to 0.844). Fix: coupling MIM 1.36 to
  1.8 pF, which cuts that sensitivity by about a quarter (drift +0.13 dB at ff_cold), with
  the references regenerated at tt: 0.210 dB at the worst of six samples. On six other seeds
  (7 to 12) at ff_cold the worst sample went from 0.368 to 0.261 dB. A larger hold cap
  (0.147 dB) slowed acquisition and was not kept.

## Detector start-up

Figures are from `signoff sim signoff/dahpa.toml det_startup --corner CORNER`, schematic.

- **Overshoot after the start-up kick.** The beta multiplier overshot by 37 to 141% and took
  260 to 330 ns to settle within 10%, past the 160 ns that the logic waits before its first
  reset; a 90% crossing read 67 to 114 ns and hid it. The long mirror pfets (w 8, l 4, about
  1.1 pF on C) recovered slowly, and NB fed five sink gates from two diode units. Fix: mirror
  pfets w 2, l 1, four diode units with four mirror outputs (10 uA), and the start-up
  pull-up at l = 10 so that the kick comes sooner at ss_hot: at most 72.6 ns (ff_cold). The
  bench times each start to the current's last exit from a 10% band, so overshoot counts.
- A weaker kick device and an earlier or later release only traded ss_hot against ff_cold,
  and longer pfets (l 2) gave 150 ns; none was kept.

## Bank layouts

Figures are from `signoff run signoff/bank_c1.toml` and `signoff run signoff/bank_c2.toml`
and from `signoff sim` of the bench named, on the extracted banks at tt unless a corner is
named.

- **Open resistor ends.** Magic's generated snake resistors have no metal1 at their ends, so
  LVS saw them open. Fix: straight segments joined by metal1.
- **Resistor lengths rounded.** Magic rounds a segment down to whole microns (227 um came out
  as 220 um in LVS). Fix: whole-micron segments that add up to the schematic length.
- **Generated cell refused.** A second generated cell with the same parameters at the same
  place is refused. Fix: each instance is placed at its own spot, then moved.
- **via4 on the MIM contact.** Magic does not stack via4 there, which gave DRC errors. Fix: via4
  on a small metal4 tab above each plate.
- **Floating dummies.** Dummy MIMs with shorted plates left a floating node, and ngspice a
  singular matrix. Fix: dummies tied to VSS.
- **Metal1 spacing in the shared channel.** Drops from the two device rows collided. Fix: a
  separate channel for the switch gates.
- **MSB step too small at ff_cold.** Coupling between bit nets (up to 21 fF between bits 3 and
  4 along the risers) brought bank_c1's MSB step to 0.39 LSB. Fix: VSS shield lines between
  risers and between bit tracks, and a larger unit (1.7 to 2.1 um): 0.537 LSB.
- **Bench read the wrong quantity.** The first C1 bench took the current at D over the voltage
  across the bank; the off units' current to ground made that non-monotonic for a correct
  bank. Fix: OUT held at AC ground and the series arm read, as the table generator takes it.
- **Table at the end of its bank.** The first table on the extracted banks sat at C1 code 0.
  Fix: bank_c1 re-centred (fixed MIM 16.3 to 12.1 um, unit 2.1 um); the generator prints the
  headroom at both ends.
- **A schematic-only neighbour in an analog configuration.** The detector in the bank benches
  failed the row there. Fix: a kit MIM stands in for the detector's input.
- **Off units' bottom plates too heavy.** The first drawn bank_c2 left 25 to 30 fF on each
  off unit's bottom plate (single-finger 20 um switch drains, risers, tracks), so C2 at code 0
  was 865 fF and R' at the full-power code about 816 ohm: pa_full at tt gave 19.7% (banks
  extracted). Fix: each unit's switch beside its own MIM, two fingers of 6 um with the drain
  in the middle, bias resistors off the bottom-plate nets: about 14 fF a unit, C2 479.5 fF at
  code 0, pa_full at tt 24.95%. Two trials with wider line spacing and a wider channel made
  it worse (489 and 484 fF) and were not kept; thin metal5 column strips on bank_c1 cut 8.6 fF
  at D but took c1_step at ff_cold from 0.537 to 0.519 LSB and were not kept.
- **LVS short in the new bank_c2.** Resistor drops met the array lines' drops at the same x.
  Fix: each resistor over a plate, where no line drops run; the route procedure stops on such
  drops before drawing.
- **1916 Magic DRC errors at first.** via1 on 0.3 um lines was not enclosed enough, the
  generator's unused lower gate contact was under metal1's minimum area, and 0.3 um tracks
  failed the via rule. Fix: square via1 landings, a larger landing, 0.4 um tracks.
- **Two-finger gate.** The generator puts an nf=2 device's gate contacts at top and bottom.
  Fix: a poly bar joins both fingers at the top.

## Bank drivers and device stress

At ff_cold the supply equals the 1.98 V stress line, so a driver node held at a rail
overstresses its off device whenever a coupled kick pushes the node past that rail. Figures
are from `signoff sim` of pa_full and pa_step at ff_cold in a private copy of
signoff/dahpa.toml, and from a short bench of the extracted banks with D and OUT driven by
the pa_full swing ("quick bench").

- **vstress_full, 1.9865 V:** RF reaches the input inverters' outputs through 2 to 6 mV of
  extracted wire coupling. **vstress_step, 2.236 V:** the 50 ps code edges couple from the B
  tracks into the NB tracks (4.1 and 1.8 fF) and kick NB 0.26 V past the rail; an on bank_c2
  switch with its gate at VDD also passes the line with 20 mV of plate ripple.
- Attempt 1, the inverters and bank_c2's gate drivers between rails at 0.05 and 0.95 VDD,
  each held by 0.9 pF: quick bench 1.868 V static, 2.013 V at the step.
- Attempt 2, plus a 20 kOhm (then 40 kOhm) feed on each B input: 1.947 V, then 1.980 V on the
  up step, drawn.
- Attempt 3, 100 kOhm: pa_step at ff_cold 2.0655 V, BI3 of bank_c1 kicked to -0.19 V by the
  GD4 track beside it.
- Attempt 4, BI tracks between VSS shields tied at both ends: pa_full 1.900 V and pa_step
  1.979 V at ff_cold, both met, the worst device then in pa_stage. Not kept: the lowered
  rails leave the bank_c1 gate driver's pfet little drive at ss_cold, so bit 4 closed 34 ns
  after the step instead of 11 ns, and pa_step at ss_cold missed the specification's settle
  row (1.36 dB against 1 dB). A wider pfet brought the closing to 26 ns in the quick bench,
  but there was no whole-circuit run of it, so the banks stay as they were and both stress
  rows stay open.

## Output stage layout

Figures are from `signoff run signoff/pa_stage.toml` and `signoff sim` of the bench named,
with pa_stage extracted (in signoff/dahpa.toml with bank_c1 and bank_c2 extracted too).

- **Short in the first LVS.** xccp's top-plate via stack, 1.5 um left of its plate, landed on
  a segment of xrcm, which split xrcm and shorted it to gp. Fix: xccp placed clear of xrcm.
- **Guard-ring landings 0.02 um from the fingers' drops.** Fix: bars that merge with both
  drops; the NMOS ring moved out to 2.9 um, because a bottom-contact device's diffusion sits
  0.31 um higher.
- **MIM stack DRC (capm.11, met3.3d, via.5a).** The top-plate stack sat 0.6 um from the plate
  and via1 had no metal1 enclosure. Fix: the stack at 1.5 um and a metal1 pad.
- **Same-net drops 0.02 um apart.** A control-row drop to gp fell on a PMOS gate drop. Fix:
  gp and cgp drops at half-micron offsets between the gate drops.
- **9.6% at ss_hot in the first cut** (27% on the schematic). gn reached its clamp and bias
  resistor through a 55 um metal1 link and about 90 um of track: 38 fF on gn against a 58 fF
  coupling cap. Fix: clamp and resistor on the gn channel, gp on its own channel (gn 15 fF,
  gp 57 fF; 20.3% at ss_hot).
- **A row on the whole drive chain could not stand in an analog configuration**, because
  lo_buf and bias_dac have no layout. Fix: a bench that holds pa_stage alone.
- **D's wiring.** Reordered middle tracks and D narrowed from 3 to 2 um took it from 94.7 to
  87.6 fF of wiring; the capacitance at D was still 198 fF at tt (pa_stage_cd), against
  127 fF for the schematic.
- **The whole circuit lost 5 points once the stage was extracted.** With 198 fF at D the C1
  table fell to code 0 of bank_c1, and after re-centring (fixed MIM 12.1 to 10.1 um) R' at
  the full-power code rose from 603 to 812 ohm, so more of the tank's power went into the
  coil's loss: pa_full gave 19.9% at tt and 16.6% at ss_hot. Removing each group of extracted
  capacitance in turn from the stage bench at ss_hot showed where the loss sat: D 1.9 points,
  the cascode nodes sp and sn 2.3, the gates 1.2. Fix: the two cascode fingers of each group
  share one drain strip (gate contacts joined in poly and local interconnect), which halves
  the drain junction at D: 155 fF at tt. The fixed MIM of bank_c1 went back up to 11.7 um
  for the new table (R' 727 ohm). pa_full then gave 21.8 / 18.3 / 24.8 / 20.1% at tt /
  ss_hot / ss_cold / ff_cold.
- **VM at 0.6 VDD at ss_hot.** The NMOS side was the weak one there (D 0.28 to 1.55 V on
  1.62 V), and the extracted wiring on gn took part of its 58 fF coupling's swing. Fix: NMOS
  coupling MIM 5.3 to 7 um (0.1 pF). In the stage bench at ss_hot 6.2 um gave 26.2% and
  7 um 26.7% (24.96% before); pa_full then gave 22.5 / 20.3 / 25.8 / 20.2%.
- **Benches that read the stage's VT by device name** (bias_dac, lo_buf) failed on the
  extracted stage, whose devices carry no names. Fix: a replica finger of each kind in the
  bench on copies of the stage's gate and drain voltages.

## Envelope model

- **Stage fit from V_D's phasor gave an unphysical source.** Solving the Norton source from
  the complex V_D at 900 and 3000 ohm gave 579 fF and 212 ohm at tt, because V_D's phase
  moves by 3.5 degrees between the loads, far more than a linear source would, and the
  difference of two nearly equal phasors is ill-conditioned. Fix: fit the conductance and
  current from |V_D| alone, with C_par from the stage's small-signal bench. Two detuned loads
  (1500 ohm, +-80 fF) run by hand at tt were then predicted within 0.07 and 0.09 dB.
- **Bank admittances not additive in the bits.** A fixed part plus five units left up to
  20 fF (4.4%) of misfit on bank_c2, bowed over the codes, and put 0.15 dB between the model
  and the transistors at the -4 dBm code at tt. A series resistance common to the units did
  not explain it. Fix: a term in the square of the code, which leaves about 2 fF.
- **Transistor reference not settled after a code step.** model_check first held the three
  level codes in turn in one run, 80 ns each after the first. At ss_hot the -8 dBm code's
  P_OUT still drifted by 0.039 dB across its 40-cycle window, and the model was 0.45 dB away
  from it. Fix: one run a code, each 200 ns from power-up as in pa_full, side by side. The
  same corner then gave 0.215 dB, with a drift of 0.004 dB or less.

- **OOK run ten times longer than planned.** The 127-bit record took over 10 minutes of CPU
  a spectrum, because ngspice searches a PWL source of 1270 steps from its start at every
  time point, and pa_ctrl's 50 MHz clock through d_cosim added a breakpoint every 10 ns.
  Fix: the bench's codes (C2, C1 from the table, EN) come from a digital vector source
  through the bridges straight into the model, and the step limit is 5 ns; the fit and both
  spectra then took 69 s. The shape path through pa_ctrl is checked by the logic's bench.

## Logic

- **Each bit's code-to-reset wait was one cycle short.** c2 leaves pa_ctrl through an output
  register, so each new trial code reached c2 in the cycle that det_rst rose: K was in effect
  0, and each strobe came 100 ns after its code instead of K + 1 + M = 6 cycles (120 ns). The
  logic's bench found it. A first fix that lengthened every bit to 8 cycles pushed the search
  to 1000 ns and cal_xtor's measured window past the end of its run. Fix: the next trial code
  is formed from cmp in the strobe's read cycle, so it reaches c2 a cycle earlier, and the
  start state lasts N_START + 1 cycles; the search takes 880 ns. cal_xtor at tt then ended at
  code 10, 0.50 dB from target, as before.
- **Hold margin of the routed logic at the fast corner.** With the flow's hold margin at
  0.1 ns the routed hold slack was 0.107 ns, because repair aims at the margin with
  placement-stage wire estimates. Fix: a margin of 0.15 ns, which gave 0.220 ns routed.

## Stacked output stage and its power budget

- **The budget did not balance by 16 to 18% at the -8 dBm code.** ngspice's `@m[id]` gives a
  device's current in its conducting direction, so when D passed a rail and a device
  conducted backwards its power still counted as forward. Fix: each channel current takes
  the sign of its v_ds (`x/(abs(x)+1e-9)`, since the control language has no `sgn`). Runs:
  pa_loss at tt, schematic and extracted stage.
- **No device terms in the first pa_loss run.** The `save` commands stood before the loop's
  `reset`, which drops them. Fix: save after each reset.
- **14 Magic DRC errors in the first stacked layout.** The cascode comb's drops fell outside
  its local interconnect (li.3, li.6), the guard ring stood 0.21 um from the comb's poly
  contacts where licon.9 with psdm.5a needs 0.235 um, and drops to gp from the small row
  sat 0.04 um from the new PMOS gate drops (met1.2). Fix: the comb starts 0.2 um in, the
  rings stand at 3.2 um, and those drops sit on the 0.82 um drop grid.
- **parallel.py stopped on bank_c1's two-terminal MIMs** once it looked for stacks (an
  IndexError in `make build`). Fix: the stack filter works on each device's set of nets.
- **No C1 headroom at the top after the PMOS went from 160 to 112 um.** C_par at D fell from
  155.6 to 120 fF, and the table wanted code 31 with 9.5 degrees of phase left. Fix: bank_c1's
  fixed MIM from 11.7 to 12.4 um (12.8 um overshot to 11 codes above and 1 below).

## Load at OUT

- **bank_c2's source strap on the gate contact.** With 2 x 4 um switches Magic found 31 DRC
  errors, and LVS put the five switch gates on VSS (30 nets against 35). The strap sat a fixed
  2.0 um below the unit's centre, which with 4 um fingers is the diffusion's edge, where its
  metal1 touched the lower gate contact's patch. Fix: the strap sits a third of the finger
  width below the centre (2.0 um at 6 um fingers, as before).
- **Slow full-power settling after the new C1 table.** pa_step at ss_hot gave settle_err_db
  1.40 dB against 1 dB (envelope -1.41 dB at 50 ns, -0.38 dB at 100 ns). The code-0 C1 went
  from 20 to 27, so the 31 -> 0 step turned three bank_c1 bits on and one off at once, and
  bank_c1's VG and VH, each on 0.9 pF behind a slow resistor string, left the on gates about
  0.2 V low for over 100 ns. Five times the capacitance on VH alone gave 1.26 dB, on VG and VH
  0.07 dB. Fix: 4.3 pF each on VG and VH (settle 0.085 dB at ss_hot).
- **Full power at ss_hot short of -3.5 dBm with the load at OUT alone.** The ss_hot stage fit
  is a 6.35 mA source behind 150 ohm, and that 150 ohm limits what a lower R' gains: with C1
  at the top of its bank the network model gives at most -3.6 to -3.7 dBm. The detector's
  load (248 to 139 fF) and bank_c2's switches (2 x 6 to 2 x 4 um, C2 least 480 to 406 fF)
  took pa_full at ss_hot from -4.49 to -3.95 dBm; the rest came from the stage.

## Bias DAC feed

- **Slow bias start-up.** A feed pair of 9 x 40/1 um at 5 uA took 300 to 385 ns to settle
  after its kick (bias_startup, ss_cold), because the pair's gate capacitance met a loop
  gain near one below the operating point. Fix: ten units, 10 uA branches and a stronger
  kick device (1/0.5 um): 82 to 116 ns.
- **Weak start-up kick.** With the kick device at 0.42/1 um the zero-current start took
  129 ns at ss_hot. Fix: 1/0.5 um (53 ns at that stage of the design).
- **Feed-current mismatch.** The first feed (4:1 pair, 0.35 um resistor, short mirrors) gave
  VBN a sigma of 8.5 mV at ss_hot (30 fixed seeds, a scratch deck), from a 3% sigma of the
  feed current on a 0.19 V offset. Fix: an 8:1 pair, a 1.41 um resistor and longer mirrors
  (4.7 mV).
- **New codes broke lo_buf rows.** With the new feed at codes N 8 and P 4 the old buffer
  failed drive_duty (52.36% at ss_hot) and lo_buf_swing_n (94.83% at ss_cold), because a
  stronger NMOS bias and a weaker PMOS bias lengthened both gate windows.
- **Dead time, six attempts on the buffer's N drive** (rise / fall in ps at tt, ss_hot,
  ss_cold, ff_cold; lo_buf bench with the stage as load):
  - new bias alone: rise 5.2 / 7.0 / 9.0 / 3.9, fall -7.5 / -5.8 / -1.2 / -12.5;
  - xm6n from m 2 to 1: fall 11.6 / 17.8 / 21.2 / 1.4, drive_duty up to 55.6%;
  - xm6n 5 to 4 um: fall -1.6 / 2.4 / 6.2 / -5.5, drive_duty 53.3% at ss;
  - xm5n 3 to 4.5 um: fall 3.5 / 9.3 / 10.9 / -0.2, duty_n 39.5% at ss_hot;
  - then xm5p 3.5 um: fall -1.8 / 0.6 / 1.6 / -3.7, drive_duty 52.1% at ss_cold;
  - then xm5n 6 um, xm3n 4.4 um, N code 7 and xm5p 3.75 um (kept): every fall met, rise
    4.3 / 7.7 / 9.0 / -0.24.
  The PMOS off-window is about 17 ps longer at ss_cold than at ff_cold (53.4% against 49.1%
  of the period), mostly from the P bias (-0.062 against +0.024 V about VT), which nearly
  fills the 0 to 10 ps band at each edge. The P replica runs at a Vsd of about 0.5 V where
  the stage's PMOS sees about 1.1 V at ff_cold, which may account for part of it; this has
  not been checked.
- **Dead time on the stacked stage, four more attempts.** The 112 um PMOS has a smaller gate, so
  the P drive's edges moved: with the kept buffer the lo_buf bench gives rise 8.3 / 11.7 / 13.3
  / 3.2 ps and fall -2.6 / -1.0 / -1.5 / -2.7 ps (tt, ss_hot, ss_cold, ff_cold). Because both
  gates are AC-coupled, a change of one drive's duty moves the DC level of its gate and so both
  of its threshold crossings. Attempts, as duty N / duty P / common duty / rise / fall at the
  same corners:
  - xm6p m 9 to 8: rise 7.7 / 11.3 / 12.6 / 2.5, fall -4.9 / -4.1 / -4.6 / -4.4;
  - that and xm6n 5 to 4.5 um: rise 7.9 / 11.5 / 12.8 / 2.6, fall -2.6 / -0.9 / -1.8 / -1.8;
  - xm5n 6 to 7 um: rise 9.9 / 13.3 / 15.0 / 4.7, fall -0.8 / 1.8 / 0.5 / -1.9, duty N 43.7%
    at ss_hot;
  - that and xm5p 3.75 to 4.25 um: rise 9.6 / 13.3 / 14.5 / 4.1, fall -3.3 / -1.7 / -3.2 / -3.6.
  None was kept. The spread of the rising edge (10.1 ps) is the P bias's, not the buffer's.
- **The stage's row with bias_dac in its bench.** Biasing pa_stage_tx through the DACs gave
  the same figures within 0.03 points, but signoff judges a row of the stage's analog
  configuration on drawn blocks alone and failed it while bias_dac is a schematic. The bench
  keeps the DACs' outputs typed per corner until bias_dac is drawn.

## Integration of the margin changes

- **The -8 dBm search decided on a detuned tank at ss_hot and ss_cold.** After the merge, cal_xtor
  ended at code 7 (-6.60 dBm, 1.40 dB) at ss_hot and code 9 (0.87 dB) at ss_cold. Traced on its
  waveform: at the bit-3 strobe (486 ns) code 8 gave -8.70 dBm where it settles near -7.3 dBm,
  so the bit was dropped. bank_c1's VG and VH reservoirs, grown to 4.3 pF for the settle row,
  charged from the 3 uA string with a time constant of about 0.4 us after the supply ramp, so the
  on switches' gates were still low through the first decisions. Fix: the string at 15 uA
  (time constant about 90 ns), with the reservoirs kept; func then read 0.36 / 0.36 / 0.03 /
  0.14 dB and first_strobe_err_db at most 0.04 dB at tt / ss_hot / ss_cold / ff_cold.
- **det_offset stopped at its slope.** The tone 0.5 dB above the reference's was made a vector
  with `let`, which belongs to the plot of its time and is gone after the next `tran`, so every
  cal_model sample stopped with 'RHS invalid' in a clean-clone CI run. Fix: it is kept as a
  string variable, as the bisection's values are.

## CI run time

- **CI over its two-hour limit.** The clean-clone run of the commit that brought the model
  took 131 minutes here (873 CPU-minutes on 8 cores), and the next CI run was stopped at
  its 7200 s limit inside the whole IP's sign-off. Two causes. Magic writes each finger of
  a drawn transistor as an instance of its own, so the extracted stage and banks reached
  ngspice as 268 transistors where their schematics have 89, and every whole-IP run paid for
  it (cal_xtor 32 and pa_step 25 minutes a corner alone at tt). And signoff starts its runs
  in the order of the rows, so with 16 jobs the four cal_xtor runs waited behind the 24
  mismatch samples of cal_model and started half an hour in. Fix: the whole IP simulates
  the drawn blocks from Magic's extraction with parallel fingers merged (scripts/parallel.py,
  m = mult = fingers, so the kit's mismatch term keeps its 1/sqrt(N)); run side by side at
  tt, pa_full took 4.2 minutes against 7.4 and printed the same figures to five digits. CI
  runs the whole IP with 48 jobs, so that every run starts at once, with time-outs set for a
  share of the cores. The clean-clone run of that took 79 minutes (544 CPU-minutes, with a
  logic bench run beside its faults), with the cal_xtor runs finishing alone on half the
  machine for about the last 10 minutes of the sign-off, since every run had shared the
  cores equally; the model's and the logic's
  commands now run at nice 10, so that the long decks take the cores first. The clean-clone
  run with that took 73 minutes (548 CPU-minutes; sign-off 61, faults 12): the decks ended
  51 minutes in, and the model's runs, now the tail, 10 minutes later.
- **A calibration deck on the model that took half an hour.** In the first clean-clone run
  with merged fingers, two mismatch samples of cal_model (ss_cold sample 1, ff_cold
  sample 2) ran their deck on the model for over 30 minutes, and the second was stopped at
  the bench's 40-minute limit, where the other samples took under 5. A copy of the first
  sample's deck stalled near 724.5 ns, while the untrimmed -8 dBm code was on and just
  before an edge of the 20 ns clock, with every analog node of the model standing still;
  stopped in a debugger, ngspice was stepping the Icarus side again and again, and ngspice's step command, asked for 2000 steps
  there, added one time point. The cause inside ngspice was not traced. Fix: a 0.5 ns step
  limit in place of the default 0.1 ns print step. Both samples and a typical one then took
  5 to 16 s and printed the same levels and codes to seven digits as with a 0.05 ns limit.
