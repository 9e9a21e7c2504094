# Output stage power budget

The output stage draws about 2 mW from VDDPA at every C2 code, so its own losses, not the load,
set the drain efficiency. This note splits that power into its mechanisms at the full-power code
(C2 = 0, C1 = c1_full) and at the -8 dBm code (C2 = 8, C1 = c1_m8), before the change, with the
cascode pairs drawn as series stacks, and with the PMOS then narrowed from 160 to 112 um.

## Method

The testbench benches/pa_loss.sp drives the whole IP as pa_full does and runs both codes in one
deck, each with a 200 ns settle and a 40-cycle window. Every figure is a mean over that window,
in mW. The exact terms are:

- the stage supply, VDDPA times its current;
- P_OUT into the 50 ohm load, harmonics included;
- the coil loss, from the voltage across its 8.2 ohm;
- the channel dissipation of each of the four devices, the mean of |v_ds i_d|;
- the banks and the detector, which is the power that the stacks deliver at D, mean(v_D (i_p - i_n)),
  less the coil and P_OUT.

These terms add up to the stage supply plus the power that the gate drive couples into the
drains through C_gd, which comes from VDDLO. That residual is 2.6 to 5.3% in every run below.
Note that ngspice gives a device's current in its conducting direction, so the bench takes the
sign from v_ds. Without it the -8 dBm code, where D passes the rails and the devices conduct
backwards for part of the cycle, did not balance by 16%.

The remaining rows are estimates that attribute the device dissipation to its causes. They
overlap one another and do not add to the device terms.

- Charge of sp and sn: the charge that the channels put on the node a cycle (the positive part of
  the difference of the two channel currents), times the node's swing and f. This is C V^2 f
  without knowing C.
- Overlap: the current that both stacks carry at the same time, times VDDPA.
- Gates: C V^2 f of both gates, with 118 fF and 250 fF (175 fF for the 112 um PMOS) from the
  coupling capacitors' ratios and the measured swings. The LO buffer pays it, from VDDLO.
- D is not listed as a loss. Its 155 fF is part of the tank and is resonated by the coil.

The device terms need the stage's devices by name. The schematic stage is run with its drawn
views switched off, `signoff sim signoff/dahpa.toml pa_loss --corner X -D stage_layout=
-D stage_netlist=`, and the extracted stage with `signoff sim signoff/dahpa.toml pa_loss --corner
X`. After the change, scripts/parallel.py gives the merged stacks the schematic's names (xsn, xsp,
inner node i), so the extracted stage carries the split as well. Before it, Magic's merged devices
were read by their extracted names. bank_c1 and bank_c2 are extracted in every run, and lo_buf,
bias_dac, det and cmp are schematics.

## Before the change

The circuits are those of commit bc4bc54, where each cascode and its device are separate
contacted arrays joined in metal. The same testbench was run in a copy of that tree.

Full-power code (C2 = 0):

| mW | tt sch | tt ext | ss_hot sch | ss_hot ext | ff_cold sch | ff_cold ext |
|---|---|---|---|---|---|---|
| Stage supply (VDDPA) | 2.197 | 2.234 | 1.675 | 1.739 | 2.878 | 2.852 |
| P_OUT into 50 ohm, all harmonics | 0.544 | 0.514 | 0.409 | 0.363 | 0.628 | 0.600 |
| Coil (8.2 ohm) | 0.369 | 0.350 | 0.237 | 0.212 | 0.511 | 0.492 |
| Banks and detector | 0.075 | 0.055 | 0.071 | 0.057 | 0.080 | 0.058 |
| mn (NMOS) | 0.360 | 0.402 | 0.261 | 0.307 | 0.523 | 0.551 |
| mkn (NMOS cascode) | 0.255 | 0.288 | 0.254 | 0.325 | 0.282 | 0.278 |
| mp (PMOS) | 0.441 | 0.478 | 0.325 | 0.357 | 0.649 | 0.683 |
| mkp (PMOS cascode) | 0.233 | 0.232 | 0.183 | 0.189 | 0.302 | 0.290 |
| Sum of the exact terms | 2.277 | 2.320 | 1.741 | 1.811 | 2.976 | 2.952 |
| Charge of sp, Q V f | 0.708 | 0.689 | 0.461 | 0.442 | 1.053 | 1.056 |
| Charge of sn, Q V f | 0.215 | 0.208 | 0.136 | 0.114 | 0.305 | 0.301 |
| Overlap, VDDPA x common current | 0.554 | 0.683 | 0.459 | 0.559 | 0.646 | 0.839 |
| Sum less supply | +3.7% | +3.8% | +3.9% | +4.1% | +3.4% | +3.5% |
| Gates, C V^2 f (from VDDLO) | 1.51 | 1.28 | 1.30 | 1.11 | 1.63 | 1.39 |
| Fundamental P_OUT / supply (%) | 24.2 | 22.6 | 24.0 | 20.6 | 21.0 | 20.4 |
| Charge of sp a cycle (fC) | 298 | 320 | 251 | 257 | 348 | 384 |
| Charge of sn a cycle (fC) | 83 | 87 | 70 | 65 | 94 | 101 |
| sp swing (V) | 0.973 | 0.883 | 0.755 | 0.704 | 1.240 | 1.127 |
| sn swing (V) | 1.060 | 0.978 | 0.799 | 0.719 | 1.327 | 1.222 |
| D minimum (V) | 0.023 | 0.065 | 0.129 | 0.193 | -0.049 | -0.012 |
| D maximum (V) | 1.789 | 1.775 | 1.554 | 1.543 | 2.027 | 2.008 |

-8 dBm code (C2 = 8):

| mW | tt sch | tt ext | ss_hot sch | ss_hot ext | ff_cold sch | ff_cold ext |
|---|---|---|---|---|---|---|
| Stage supply (VDDPA) | 1.909 | 2.018 | 1.536 | 1.729 | 2.541 | 2.537 |
| P_OUT into 50 ohm, all harmonics | 0.227 | 0.217 | 0.171 | 0.156 | 0.272 | 0.262 |
| Coil (8.2 ohm) | 0.407 | 0.391 | 0.282 | 0.256 | 0.542 | 0.525 |
| Banks and detector | 0.093 | 0.071 | 0.098 | 0.084 | 0.090 | 0.065 |
| mn (NMOS) | 0.346 | 0.396 | 0.252 | 0.313 | 0.514 | 0.540 |
| mkn (NMOS cascode) | 0.252 | 0.305 | 0.275 | 0.389 | 0.277 | 0.275 |
| mp (PMOS) | 0.436 | 0.486 | 0.333 | 0.383 | 0.644 | 0.680 |
| mkp (PMOS cascode) | 0.233 | 0.249 | 0.201 | 0.238 | 0.301 | 0.294 |
| Sum of the exact terms | 1.994 | 2.115 | 1.613 | 1.818 | 2.639 | 2.640 |
| Charge of sp, Q V f | 0.759 | 0.747 | 0.514 | 0.495 | 1.101 | 1.108 |
| Charge of sn, Q V f | 0.228 | 0.222 | 0.148 | 0.122 | 0.315 | 0.312 |
| Overlap, VDDPA x common current | 0.536 | 0.752 | 0.541 | 0.711 | 0.633 | 0.837 |
| Sum less supply | +4.5% | +4.8% | +5.0% | +5.2% | +3.9% | +4.1% |
| Gates, C V^2 f (from VDDLO) | 1.50 | 1.27 | 1.28 | 1.11 | 1.63 | 1.39 |
| Fundamental P_OUT / supply (%) | 11.7 | 10.6 | 11.0 | 8.9 | 10.4 | 10.1 |
| Charge of sp a cycle (fC) | 310 | 333 | 265 | 267 | 356 | 394 |
| Charge of sn a cycle (fC) | 86 | 90 | 73 | 66 | 96 | 103 |
| sp swing (V) | 1.005 | 0.921 | 0.794 | 0.759 | 1.266 | 1.154 |
| sn swing (V) | 1.089 | 1.010 | 0.833 | 0.754 | 1.352 | 1.246 |
| D minimum (V) | -0.026 | 0.014 | 0.064 | 0.128 | -0.087 | -0.050 |
| D maximum (V) | 1.835 | 1.823 | 1.609 | 1.605 | 2.062 | 2.045 |

## DR18's estimate

The review put about 1 mW of the 2.24 mW at tt into the cascode nodes. The budget agrees in
size: on the extracted stage at tt the charge of sp and sn comes to 0.69 and 0.21 mW. It does not
agree in cause. The schematic stage, with the same sp junction and no wiring, already puts 298 fC
a cycle on sp (an effective 0.31 pF at its 0.97 V swing), against 320 fC (0.36 pF) extracted.
About half of sp's capacitance is the devices' own, the cascode's gate-source and the device's
gate-drain capacitance, which no layout removes. The wiring and the contacted junction are the
other half.

## Stacked cascodes

Each cascode pair is now a series stack on one diffusion, with its inner node 0.23 um long,
uncontacted and without metal (cells/pa_stage.spice, layout/pa_stage.tcl). The device totals are
unchanged, in 4 um fingers: 8 NMOS stacks and 40 PMOS stacks. Both gates of a stack are contacted
at one end only, at about 430 ohm a finger, so the NMOS gate sees about 54 ohm and the PMOS gate
about 11 ohm (15 ohm with the final 28 stacks), 6 ps and 3 ps with their gate capacitance. Wider
fingers would raise that resistance four times for each doubling (twice the resistance a finger,
half the fingers). The private inner nodes, one a stack, cost nothing in simulation, because
scripts/parallel.py merges identical stacks into one instance with m = N.

Full-power code (C2 = 0), stacked, PMOS still 160 um:

| mW | tt ext | ss_hot ext | ff_cold ext | tt sch |
|---|---|---|---|---|
| Stage supply (VDDPA) | 2.044 | 1.587 | 2.643 | 2.064 |
| P_OUT into 50 ohm, all harmonics | 0.528 | 0.386 | 0.613 | 0.554 |
| Coil (8.2 ohm) | 0.360 | 0.225 | 0.503 | 0.375 |
| Banks and detector | 0.056 | 0.054 | 0.060 | 0.076 |
| mn (NMOS) | 0.350 | 0.265 | 0.490 | 0.332 |
| mkn (NMOS cascode) | 0.227 | 0.255 | 0.229 | 0.219 |
| mp (PMOS) | 0.416 | 0.313 | 0.600 | 0.393 |
| mkp (PMOS cascode) | 0.187 | 0.156 | 0.242 | 0.192 |
| Sum of the exact terms | 2.123 | 1.654 | 2.738 | 2.141 |
| Charge of sp, Q V f | 0.595 | 0.393 | 0.881 | 0.620 |
| Charge of sn, Q V f | 0.180 | 0.105 | 0.257 | 0.193 |
| Overlap, VDDPA x common current | 0.438 | 0.365 | 0.526 | 0.380 |
| Sum less supply | +3.9% | +4.2% | +3.6% | +3.7% |
| Gates, C V^2 f (from VDDLO) | 1.32 | 1.13 | 1.43 | 1.52 |
| Fundamental P_OUT / supply (%) | 25.4 | 24.1 | 22.5 | 26.2 |
| Charge of sp a cycle (fC) | 241 | 200 | 281 | 244 |
| Charge of sn a cycle (fC) | 68 | 53 | 78 | 70 |
| sp swing (V) | 1.013 | 0.805 | 1.283 | 1.040 |
| sn swing (V) | 1.080 | 0.808 | 1.345 | 1.123 |
| D minimum (V) | 0.045 | 0.158 | -0.029 | 0.008 |
| D maximum (V) | 1.783 | 1.547 | 2.020 | 1.796 |

At tt on the extracted stage the supply falls from 2.23 to 2.04 mW at the full-power code. The
charge of sp falls from 320 to 241 fC a cycle (0.36 to 0.24 pF effective), but sp now swings
1.01 V, so its share falls only from 0.69 to 0.60 mW. The larger gain is the overlap, from 0.68
to 0.44 mW: with less charge on the inner nodes, each stack stops conducting sooner after its
gate turns off. The extracted stage now comes within 0.8 points of its schematic (25.4 and 26.2%
at tt, fundamental P_OUT over supply in this window), where it was 1.6 points short before.

The four devices dissipate about as much at the -8 dBm code as at the full-power code (within
3% at tt and ff_cold, 10% more at ss_hot), so the efficiency there is about half (12% at tt).
What remained at the full-power code was 1.2 mW in the four devices at tt and 1.6 mW at ff_cold,
from the charge of the inner nodes (0.78 mW at tt), now mostly the devices' own capacitance, and
the overlap of the two stacks (0.44 mW). Both were largest on the PMOS side, and VM sat at 0.53 to
0.56 VDD, so the PMOS was stronger than the balance needs.

## Narrower PMOS

The PMOS was cut from 40 to 28 stacks (160 to 112 um), with the NMOS at 8 stacks (32 um) and the
bias DACs at their default codes. 36 and 32 stacks gave 23.2 and 23.9% at ff_cold and 25.4 and
26.9% at ss_hot in pa_full, and 28 stacks 24.5 and 28.2%. VM now sits at 0.50 to 0.52 VDD. An NMOS
of 10 stacks with the PMOS at 40 was tried too: it gave ss_hot 0.4 points and took 0.4 points
from ff_cold. The narrower PMOS takes 35 fF from D (120 fF at tt), so bank_c1's fixed MIM grew
from 11.7 to 12.4 um square, which leaves the C1 table 3 codes free above and 7 below.

Full-power code (C2 = 0), final stage:

| mW | tt ext | ss_hot ext | ff_cold ext |
|---|---|---|---|
| Stage supply (VDDPA) | 1.951 | 1.458 | 2.555 |
| P_OUT into 50 ohm, all harmonics | 0.617 | 0.434 | 0.737 |
| Coil (8.2 ohm) | 0.335 | 0.204 | 0.478 |
| Banks and detector | 0.056 | 0.053 | 0.056 |
| mn (NMOS) | 0.304 | 0.229 | 0.424 |
| mkn (NMOS cascode) | 0.150 | 0.160 | 0.164 |
| mp (PMOS) | 0.344 | 0.258 | 0.499 |
| mkp (PMOS cascode) | 0.201 | 0.166 | 0.263 |
| Sum of the exact terms | 2.006 | 1.503 | 2.621 |
| Charge of sp, Q V f | 0.406 | 0.260 | 0.618 |
| Charge of sn, Q V f | 0.177 | 0.108 | 0.255 |
| Overlap, VDDPA x common current | 0.252 | 0.199 | 0.321 |
| Sum less supply | +2.8% | +3.1% | +2.6% |
| Gates, C V^2 f (from VDDLO) | 1.22 | 1.03 | 1.32 |
| Fundamental P_OUT / supply (%) | 31.3 | 29.6 | 28.1 |
| Charge of sp a cycle (fC) | 168 | 138 | 201 |
| Charge of sn a cycle (fC) | 67 | 55 | 78 |
| sp swing (V) | 0.992 | 0.774 | 1.263 |
| sn swing (V) | 1.074 | 0.811 | 1.338 |
| D minimum (V) | 0.050 | 0.155 | -0.025 |
| D maximum (V) | 1.737 | 1.478 | 1.990 |

-8 dBm code (C2 = 8), final stage:

| mW | tt ext | ss_hot ext | ff_cold ext |
|---|---|---|---|
| Stage supply (VDDPA) | 1.604 | 1.314 | 2.126 |
| P_OUT into 50 ohm, all harmonics | 0.257 | 0.189 | 0.311 |
| Coil (8.2 ohm) | 0.392 | 0.264 | 0.526 |
| Banks and detector | 0.073 | 0.081 | 0.066 |
| mn (NMOS) | 0.286 | 0.220 | 0.408 |
| mkn (NMOS cascode) | 0.144 | 0.183 | 0.156 |
| mp (PMOS) | 0.327 | 0.256 | 0.480 |
| mkp (PMOS cascode) | 0.187 | 0.179 | 0.248 |
| Sum of the exact terms | 1.667 | 1.372 | 2.196 |
| Charge of sp, Q V f | 0.455 | 0.306 | 0.663 |
| Charge of sn, Q V f | 0.192 | 0.121 | 0.269 |
| Overlap, VDDPA x common current | 0.269 | 0.278 | 0.314 |
| Sum less supply | +3.9% | +4.4% | +3.3% |
| Gates, C V^2 f (from VDDLO) | 1.21 | 1.01 | 1.32 |
| Fundamental P_OUT / supply (%) | 15.9 | 14.3 | 14.3 |
| Charge of sp a cycle (fC) | 179 | 150 | 208 |
| Charge of sn a cycle (fC) | 71 | 58 | 80 |
| sp swing (V) | 1.042 | 0.835 | 1.305 |
| sn swing (V) | 1.115 | 0.857 | 1.371 |
| D minimum (V) | -0.013 | 0.072 | -0.075 |
| D maximum (V) | 1.813 | 1.571 | 2.051 |

At tt the four devices now dissipate 1.00 mW, against 1.18 mW with the 160 um PMOS and 1.40 mW
before the change, and the overlap is 0.25 mW. The PMOS inner node carries 168 fC a cycle. Part
of the gain at the full-power code is the network's. The regenerated table puts C1 at code 28 for
C2 = 0, where R' is 590 ohm against 735 ohm, so the same swing at D delivers more power. The
pa_full figures for 28 to 36 stacks above were taken with the old table, on a tank detuned by the
35 fF lost at D. At the -8 dBm code the efficiency is 16% at tt.

## Whole IP

pa_full with the stage, bank_c1 and bank_c2 extracted (`signoff sim signoff/dahpa.toml pa_full
--corner X`), with the C1 table regenerated for each stage. The efficiency before the change is
that of the CI run of commit 3c9bf84, and the stacked column that of the stacked stage with the
PMOS still at 160 um (commit 21ada33).

| Corner | eff_pct before | eff_pct stacked | eff_pct | pout_dbm | pstage_mw | vm_v | vstress_v |
|---|---|---|---|---|---|---|---|
| tt | 22.5 | 25.3 | 31.2 | -2.15 | 1.95 | 0.917 | 1.806 |
| ss_hot | 20.3 | 23.7 | 29.3 | -3.67 | 1.47 | 0.844 | 1.626 |
| ss_cold | 25.8 | 28.1 | 32.6 | -3.37 | 1.41 | 0.790 | 1.626 |
| ff_cold | 20.3 | 22.4 | 28.0 | -1.45 | 2.56 | 0.996 | 1.987 |

These figures are the stage's alone, with the bias DACs and the load at OUT as they were at
commit bc4bc54. With the fed bias DACs (VM nearer mid-rail) and the smaller load at OUT (R' 590
ohm at the full-power code) as well, the clean-clone CI run of commit 35081a5 gives 33.0 / 31.2 /
33.8 / 29.8% at tt / ss_hot / ss_cold / ff_cold (README).

The 1.987 V at ff_cold is bank_c1's xmn1_1 |Vgd| with D at 1.99 V, as before the change. D is
a sinusoid from 0.16 to 1.48 V at ss_hot, now about as far from either rail. At ff_cold it is
clipped at both rails and passes them by up to 0.03 V (pa_full) and by 0.10 V (pa_step, -0.10 to
2.08 V).

The cascode gate taps stay at 0.083 and 0.917 of VDDPA (0.16 V and 1.82 V at ff_cold). With D
from -0.10 to 2.08 V, the cascodes' |Vgd| comes to at most 1.92 V, so D's excursion past either
rail lands on no terminal pair of the stage above 1.98 V. pa_step's 2.24 V at ff_cold is
bank_c2's xmp1_2 |Vds| at the 31 to 0 step (720 ns), also as before.

## Runs

Each column is one run at its corner, schematic or extracted as below. The runs before the change
used the circuits of bc4bc54 with this testbench, its device names set to that netlist's (xmn,
xmkn, xmp and xmkp on the schematic, Magic's merged X22, X0, X1 and X2 extracted). The stacked
stage with the 160 um PMOS ran at commit d1a7dc3, and the final stage at c0c938e.

    signoff sim signoff/dahpa.toml pa_loss --corner tt -D stage_layout= -D stage_netlist=
    signoff sim signoff/dahpa.toml pa_loss --corner tt
    signoff sim signoff/dahpa.toml pa_full --corner tt
    signoff sim signoff/dahpa.toml pa_step --corner ff_cold
