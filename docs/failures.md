# Design failures and their fixes

Each failure met while the blocks were designed and put together, with its cause and fix.
Figures are from schematic simulations at the typical corner unless a corner is named.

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

- **d_cosim maps a vector's first port to its top bit.** With the bench's ports listed from
  bit 0 up, the logic's reset sat on a code input and nothing ran. Fix: the cal_xtor bench
  lists both vectors from the top bit down, as the wrapper's comment says.
