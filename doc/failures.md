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
