Design review
=============

The plan was reviewed once before any circuit, the second time as cases against the landed
first cut, again after the first cut ran at typical and when the drive was revised, and once
more when the specification was built (DR18 to DR28). Each
finding below names the case that failed, how much it mattered, what was done and the test or
run that covers it. No limit of the specification was eased for any of them.

Severity is *high* where a binding row of the specification fails, *medium* where a project
row or a line of the level budget fails, and *low* where only the records or the plan were
wrong.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR1
     - Efficiency and full-power budgets did not add up: ss_hot, extracted, C2 = 0 gave
       about 14% against the 20% row with a 3 mW stage.
     - high
     - Class-B arithmetic sets the stage at 2.0 mW typical and 1.6 mW at ss_hot, 25% on the
       schematic at every corner, and C2 reaches about 400 ohm at D.
     - pa_full at every corner (pstage_mw, eff_pct, pout_dbm), rows eff_full and pout_full.
   * - DR2
     - Bias DACs ratioed to VDD could not hold "near VT": one P code moved the PMOS drive
       about 5:1 from ss to ff.
     - high
     - Each string hangs from a diode-connected replica of its stage device.
     - bias_dac bench, rows bias_vt_n and bias_vt_p at every corner.
   * - DR3
     - The -8 dBm level budget treated the detector as linear: about 1.9 dB against 1.5 dB.
     - high
     - Coupling of at least 0.85, follower pair and comparator sigma of 0.7 mV each, the
       temperature term carried in the budget.
     - det bench (rows det_drift, det_acq), the offset bench of the detection chain under
       mismatch (row det_offset, six samples at every corner, run inside cal_model).
   * - DR4
     - Acquisition and ripple of the peak hold trade against each other: a quiet hold is
       about 2 dB low at a 40 ns strobe.
     - high
     - Per bit: code, wait K, reset, wait M of at least five time constants, strobe. Ripple
       about 1.5 mV and a time constant about 8 ns.
     - det bench (acq_ns, ripple_mv, row det_acq); cal_xtor's first_strobe_err_db.
   * - DR5
     - The search decided its MSB while the PA was still starting, so the -8 dBm result was
       1.3 to 1.7 dB off at tt.
     - high
     - A start state of N_START cycles with pa_en and det_en high; detector sinks on from
       reset.
     - cal_xtor at every corner (rows func_tt and func, first_strobe_err_db).
   * - DR6
     - EN edges dumped VM and restarted the gate bias, so every EN rise waited on VM.
     - medium
     - EN low clamps the NMOS gate to VSS and the PMOS gate to VDD, and stops the drive.
     - pa_step en_settle_ns at every corner.
   * - DR7
     - Gate oxide overstress at ff_cold was unseen by a stress figure that looked at
       Vds and Vgs only (NMOS Vgd 2.13 V).
     - medium
     - vstress_v is the worst of Vgs, Vgd and Vds of every device of pa_stage, bank_c1 and
       bank_c2; C1's switch gates run from a lowered rail.
     - pa_full and pa_step vstress_v, rows vstress_full and vstress_step.
   * - DR8
     - The model gave the logic nothing to read (no VREF, DET_RST or CMP).
     - high
     - The model takes VREF and DET_RST and gives CMP through the same bridge as on
       transistors.
     - cal_model at every corner and six mismatch samples (row level_cal), which runs
       pa_ctrl's own search on the model; model_check (row model_agree).
   * - DR9
     - Figures were taken inside transients that the plan allowed (up to about 1 dB off).
     - medium
     - At least 200 ns of settling before any measured window; pa_full prints the difference
       of two successive 40-cycle windows.
     - pa_full drift_db (row drift_full); cal_xtor's settle before its window.
   * - DR10
     - The LO buffer stopped swinging at ss_cold (0.57 to 1.64 V), and the whole PA collapsed
       there: -10.4 dBm, 17%, the -8 dBm search at code 0.
     - high
     - A buffer with separate N and P drive outputs, sized at ss_cold, rail to rail with a
       duty cycle of 50 +- 5% at every corner, N and P balanced so that VM stays near VDD/2.
     - lo_buf bench with the stage as its load (rows at every corner); pa_full, pa_step and
       cal_xtor at every corner.
   * - DR11
     - The review table was not where the specification puts it, nor in its form.
     - low
     - This file, in the documents folder doc/, with every finding of every review.
     - This file.
   * - DR12
     - The detection chain's noise was never estimated, so a search that works in a noiseless
       transient may dither on silicon.
     - medium
     - A .noise estimate of the detector's and the preamplifier's input-referred noise,
       labelled as an estimate, set beside offset in the level budget.
     - The noise bench of the detection chain, row det_noise at every corner.
   * - DR13
     - Efficiency over the whole IP is set by the LO buffer (2.5 mW against the stage's 2.0).
     - low
     - None needed for a row (4.7 mW against 8 mW). The buffer is sized for the ss_cold drive,
       not more, and its power is printed.
     - pa_full prints pbuf_mw and P_OUT over total power.
   * - DR14
     - EN turn-on overstressed the NMOS because the gate clamps drained the bias DACs (VBN
       0.58 to 0.21 V; NMOS Vgd about 2.26 V at C2 = 31 for tens of ns).
     - medium
     - The bias path opens while EN is low, so the decaps hold VBN and VBP.
     - pa_step with a second EN edge (low for at least 100 ns, back high at C2 = 31),
       vstress_v naming device, terminal pair and time, at every corner.
   * - DR15
     - Two drive outputs that each meet 50 +- 5% can still overlap: 41 ps of shoot-through a
       cycle, about 1 mW at ff_cold.
     - medium
     - The drive is specified at the stage gates: the NMOS on-window inside the PMOS
       off-window with 0 to 10 ps of dead time, common duty within 2%, both outputs from one
       node through last stages of one topology.
     - lo_buf bench (overlap, dead time, duty, swing) at every corner; pa_full's VM and stage
       power.
   * - DR16
     - A cascode with its gates on the rails only moves the ff_cold stress, and the C1 table
       had no headroom at either end of its bank.
     - medium
     - No rail-gated cascode. bank_c1 is re-centred after extraction so that both ends of the
       table keep at least two codes, and the generator prints that headroom.
     - pa_full and pa_step at ff_cold with vstress_v naming device and pair; the C1 table
       generator's headroom.
   * - DR17
     - D rang beyond both rails at the least-power code (PMOS Vds 2.10 V at ff_cold) while
       both devices were off.
     - medium
     - The opposite device is on before D passes its rail, at every code, by the drive's
       timing; no clamp.
     - pa_step's vstress_v and D's minimum and maximum at both codes, at every corner.
   * - DR18
     - The cascode nodes took about half of the stage's power, so the headline row held by
       0.3 points (20.29% at ss_hot, 20.26% at ff_cold, extracted): each cascode and its
       main device were separate contacted arrays joined in metal, about 0.3 pF on sp swung
       0.85 V a cycle.
     - high
     - Each cascode pair is a series stack on one diffusion, its inner node uncontacted and
       without metal. The cascode gate taps follow D's traced excursion, and the C1 table is
       regenerated from the new extracted stage.
     - The stage's loss budget (pa_loss at tt, ss_hot and ff_cold, doc/loss_budget.md);
       eff_full and eff_mc at every corner they name.
   * - DR19
     - VM was set open loop, off centre (0.57 of VDDPA at ss_hot) and moved by the bias
       replicas' mismatch: three of six samples fell below 20% at ss_hot (16.1% worst).
     - high
     - VM centred so that D has equal headroom to both rails, and bias replicas sized so
       that mismatch moves VBN and VBP by a few mV.
     - Row eff_mc (six samples at ss_hot and ff_cold, vm_v printed); `make mismatch` at
       every corner (doc/mismatch.md).
   * - DR20
     - Full power at ss_hot was -4.49 dBm, so the -4 dBm search ended at code 0 already
       0.49 dB off, and level_cal passed only on the model.
     - high
     - More full power at the slow corner, with C2's least value (the detector's load at OUT
       included) set for it.
     - Row pout_margin at every corner; model_check at ss_hot with six samples in
       `make mismatch` (doc/mismatch.md).
   * - DR21
     - The P replica's feed followed the supply, so its current doubled from ss_cold to
       ff_cold and the dead time at the stage gates moved about 6 ps an edge with it.
     - medium
     - Both replicas fed from a current that does not follow VDD.
     - Rows bias_vt_n, bias_vt_p, drive_dead_rise and drive_dead_fall at every corner; the
       crossings (doc/crossings.md).
   * - DR22
     - The bank drivers ran rail to rail on VDD at 1.98 V: 1.986 V across bank_c1's bit-1
       input inverter and 2.236 V across bank_c2's bit-2 input inverter after the 31 to 0 step,
       at ff_cold.
     - medium
     - bank_c2's gates from a ratioed rail near 0.9 VDD, lowered rails and shields for the
       input inverters only, then pa_step at ss_cold and ff_cold.
     - Rows vstress_full, vstress_step and settle at every corner.
   * - DR23
     - The headline row is judged on the schematic, because lo_buf, bias_dac, det and cmp are
       not drawn, and lo_buf drives the stage's coupling caps directly.
     - high
     - lo_buf drawn and extracted first, then bias_dac, det and cmp.
     - lo_buf's own analog configuration (DRC, LVS, one row); eff_full with lo_buf extracted.
   * - DR24
     - The stage's block bench took its biases typed in per corner, which went stale with
       every change of bias_dac.
     - low
     - The stage's bench biases the stage through bias_dac at its default codes.
     - Row stage_eff in the stage's own configuration.
   * - DR25
     - The detector's sinks hang from a self-biased beta multiplier with a start-up device,
       where the plan said that no bias had a second stable state.
     - low
     - None needed: from zero current the start-up device always raises the start-up node, no
       state holds the sinks' gate line high with the core off, and the 4x pair keeps about
       0.25 V of Vds at ss_cold. The plan now names this bias.
     - Rows det_startup, det_sink and det_startup_off at every corner (supply ramp, EN rise,
       zero-current start).
   * - DR26
     - CI's cost depended on the machine: one clean-clone run took 23 minutes on one 8-core
       machine and 73 on another, against a 120-minute limit.
     - medium
     - A budget in a unit that every machine shares: CI's CPU time over that of one pa_full
       run at tt alone on the same machine, at most 100.
     - The clean-clone CI run's CPU time and a timed pa_full at tt (README).
   * - DR27
     - The layout scripts shared a channel router in the primitives file, where each block's
       script should draw its own wires.
     - low
     - Each block's script draws its own straps, and the primitives file keeps device
       placement, via stacks, guard rings and the banks' unit arrays.
     - The scripts, and each drawn block's DRC and LVS.
   * - DR28
     - The search kept a bit while the power was above the target, so it ended on the last
       code above it, up to a whole C2 step high (cal_xtor at tt: code 10, -7.50 dBm).
     - medium
     - Each level's committed reference sits at the target less half the local C2 step, so
       the rounding error is about half a step either way.
     - Rows func_tt, func and level_cal.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - SR1
     - Rows judged on extracted layout (eff_full, pout_full, model_agree) could pass on
       schematics in a configuration of kind models.
     - high
     - The drawn blocks carry their layout key in the sign-off configuration, so the
       whole-circuit benches simulate them extracted; every figure in the records says
       whether it is schematic or extracted.
     - The analog configurations of the drawn blocks (DRC, LVS, extraction); pa_full,
       pa_step and cal_xtor on the extracted blocks.
   * - SR2
     - VREF refitted at each corner would hide the detector's drift.
     - medium
     - One committed VREF - VCM per level, derived at tt without mismatch and used
       unchanged at every corner and sample.
     - benches/levels.inc; the det bench (row det_drift) and cal_xtor use the same values.
   * - SR3
     - Each EN turn-on overstressed an output device when both gates shared one buffer
       output idling at a rail.
     - medium
     - Separate N and P drive outputs that idle off, and the bias path opened while EN is
       low.
     - pa_step vstress_v across both EN edges, row vstress_step.

Where each finding stands
-------------------------

The figures are from `signoff run signoff/dahpa.toml` inside `.ci/run` on a clean clone of
commit 35081a5, at tt / ss_hot / ss_cold / ff_cold where four figures are given. pa_stage,
bank_c1 and bank_c2 were simulated from their extracted layouts (Magic's extraction with
parallel fingers and identical stacks merged), lo_buf, bias_dac, det and cmp from their
schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - ID
     - Status
   * - DR1
     - Met with margin at every corner: efficiency 33.0 / 31.2 / 33.8 / 29.8%, P_OUT -1.78 / -3.32 / -2.85 / -1.07 dBm, stage
       2.01 / 1.49 / 1.53 / 2.62 mW. The stacked cascodes and the narrower PMOS (DR18) brought it from 22.5 /
       20.3 / 25.8 / 20.3%. D runs 0.03 / 0.12 / 0.08 / -0.03 to 1.69 / 1.41 / 1.42 / 1.95 V on
       supplies of 1.8 / 1.62 / 1.62 / 1.98 V.
   * - DR2
     - Met with one default code (N 7, P 4): N -0.006 / +0.017 / -0.017 / -0.017 V and P -0.032 / -0.065 / -0.062 / +0.024 V about VT, read on
       the stage's own stacked devices.
   * - DR3
     - Met: drift 0.00 / -0.03 / -0.23 / 0.10 dB against 0.45 dB, and the offset under mismatch (six
       samples at every corner) at most 0.203 dB against 0.3 dB, with the
       detector's coupling at 0.87 to 0.90 after its load at OUT fell to 139 fF (DR20).
   * - DR4
     - Met: acquisition to 0.5 mV in 59 / 66 / 65 / 51 ns, within the 80 ns of M = 4 cycles;
       first_strobe_err_db 0.01 / 0.04 / 0.03 / 0.01 dB.
   * - DR5
     - Met at every corner: the -8 dBm search ends 0.36 / 0.36 / 0.03 / 0.14 dB from target (codes
       14 / 10 / 12 / 17). bank_c1's gate-rail reservoirs first charged too slowly after the supply
       ramp, and the search decided on a detuned tank at the slow corners (failure notes).
   * - DR6
     - EN turn-on to 1 dB within 0.8 / 1.2 / 4.1 / 0.8 ns at the first EN edge and 0.8 / 1.2 / 1.2 / 0.4 ns at the
       second.
   * - DR7
     - The push-pull is held inside 1.98 V by the cascodes, but both stress rows miss in bank
       devices: vstress_full 1.8061 / 1.6253 / 1.6254 / 1.9865 V (bank_c1's input inverters at ff_cold),
       vstress_step 2.065 / 1.889 / 1.891 / 2.237 V (bank_c2's bit-2 input inverter at the 31 to 0 step). The
       bank drivers' rails are DR22.
   * - DR8
     - Met: pa_ctrl's own search on the model (cal_model, six samples at every corner) ends
       within 0.18 to 1.15 (ss_cold_sample_4) dB of the targets, and the
       model is within 0.069 / 0.123 / 0.080 / 0.080 dB of the whole PA on transistors at the three level codes.
   * - DR9
     - Met: drift_db 0.0000 / 0.0000 / 0.0001 / 0.0000 dB.
   * - DR10
     - Met: lo_buf rail to rail at every corner, N duty 47.6 / 45.4 / 47.7 / 48.0% and P duty 51.2 / 50.9 / 52.0 / 50.5%,
       VM 0.880 / 0.778 / 0.751 / 0.967 V.
   * - DR11
     - Closed by this file.
   * - DR12
     - Met: input-referred noise 132 / 145 / 122 / 126 uV (.noise estimate) against 167 uV.
   * - DR13
     - Printed: the buffer draws 4.26 / 3.38 / 3.30 / 5.16 mW, so P_OUT over total power is 10.0 / 9.0 / 10.2 / 9.5%.
       The total, 6.62 mW at tt, meets the 8 mW row.
   * - DR14
     - Met for the stage: en2_settle at the second EN edge (back high at C2 = 31) is
       0.8 / 1.2 / 1.2 / 0.4 ns and VM moves 69 / 64 / 83 / 72 mV; the worst stress is in bank_c2 (DR7).
   * - DR15
     - Common duty at the gates met (50.0 / 50.4 / 51.3 / 49.3%). Dead time missed: rising 8.3 / 11.7 / 13.3 / 3.2 ps
       and falling -2.6 / -1.0 / -1.5 / -2.7 ps. The smaller PMOS gate of the stacked stage moved the P
       drive's edges, so the falling edge, met at every corner with the 160 um PMOS, now misses
       by 1 to 3 ps; ten sizings are recorded in the failure notes.
   * - DR16
     - No rail-gated cascode: the cascode gates sit at 0.083 and 0.917 of VDDPA, with the
       cascodes' |Vgd| at most about 1.92 V for D's traced excursion. The C1 table, from the
       extracted banks, the extracted stage's 119.5 fF at D and the detector's 139 fF, keeps 3
       codes of headroom at the top and 7 at the bottom.
   * - DR17
     - D still passes the rails at ff_cold in pa_step (-0.12 to 2.06 V at the
       full-power code, -0.12 to 2.06 V at the least-power code), and the cascodes
       keep it off the push-pull devices; the worst stress across the code steps is in bank_c2.
   * - DR18
     - Closed: each cascode pair is a series stack on one diffusion with an uncontacted inner
       node, and the PMOS is 112 um where the loss budget showed it too strong (doc/loss_budget.md,
       at tt, ss_hot and ff_cold, schematic and extracted). The charge of the PMOS inner node fell
       from 320 to 168 fC a cycle and the overlap from 0.68 to 0.25 mW at tt; eff_full is
       33.0 / 31.2 / 33.8 / 29.8%, over the plan's 24% at every corner with the core extracted.
   * - DR19
     - Closed: the bias replicas are 64/0.15 and 352/0.15 um in weak inversion on a fed string,
       VM sits at 0.46 to 0.49 of VDDPA, and eff_mc's twelve samples at ss_hot and ff_cold stay
       at 29.7% or more; `make mismatch` at every corner gives at least 29.7% (doc/mismatch.md).
       No start-up trim is needed.
   * - DR20
     - Closed: P_OUT at the full-power code is -1.78 / -3.32 / -2.85 / -1.07 dBm (pout_margin, at least -3.5 dBm).
       The detector's load at OUT fell from 248 to 139 fF and bank_c2's least C2 from 480 to
       406 fF, and the stacked stage does the rest. model_check at ss_hot with six samples
       reaches -4 dBm at code 2 in every sample, within 0.13 dB of the model. At the crossings
       ff_hot_low and ss_passlow full power is -3.89 and -4.08 dBm (doc/crossings.md, pending).
   * - DR21
     - Partly closed: both replicas are fed from an 8:1 beta multiplier at 20 uA (start-up
       97 / 116 / 109 / 82 ns, rows bias_startup, bias_feed and bias_startup_off), the P bias spans
       -0.032 / -0.065 / -0.062 / +0.024 V about VT, but the dead-time rows still miss (DR15).
   * - DR22
     - Open: the bank drivers are unchanged (vstress_full and vstress_step, DR7).
   * - DR23
     - Open: lo_buf, bias_dac, det and cmp are schematics; signoff/pending lists it.
   * - DR24
     - Open: biasing the stage's bench through bias_dac gave the same figures within 0.03
       points, but signoff judges the stage's own row on drawn blocks alone and failed it while
       bias_dac is a schematic, so the bench keeps the DACs' outputs typed per corner (updated
       for the new DACs) until bias_dac is drawn; signoff/pending lists it.
   * - DR25
     - Closed: rows det_startup, det_sink and det_startup_off met at every corner (start-up
       within 61 / 65 / 45 / 72 ns against 120 ns).
   * - DR26
     - Missed in the clean-clone CI of f454b3e: 257.6 CPU-minutes against 134.7 s for one
       pa_full run at tt alone on the same machine, a ratio of 115 (signoff/pending, ci_cost).
       The same circuits and benches gave 91 in the CI of 35081a5 (269 CPU-minutes against
       176.7 s on the machine that ran it), with eff_mc's twelve runs in. The whole IP runs one
       job a core (a pa_full run among about 30 on 8 cores took 8% more CPU time than alone),
       det_offset bisects from 4 mV out (7 transients where it took 11), and model_check fits
       without the detector's transfer.
   * - DR27
     - Open: the stacked stage and the smaller bank_c2 switches are drawn by their own scripts'
       code, but lib.tcl still holds the channel router that the three scripts use.
   * - DR28
     - Closed: each level's committed reference balances the target less half the local C2 step
       at tt. The -8 dBm search on transistors ends 0.36 / 0.36 / 0.03 / 0.14 dB from target (-7.64 to -8.03
       dBm), where it ended 0.40 to 0.50 dB above it before, and the model's calibrated levels now
       fall mostly below their targets (level_cal 0.18 to 1.15 (ss_cold_sample_4) dB).
   * - SR1
     - Closed for the core: pa_stage, bank_c1 and bank_c2 are simulated extracted in every
       whole-circuit bench, and each passes DRC, LVS and its own row in a configuration of
       kind analog. signoff labels the whole-circuit figures "on the schematic" because lo_buf,
       bias_dac, det and cmp are schematics (DR23).
   * - SR2
     - Met: one committed VREF - VCM per level in benches/levels.inc, re-derived at tt when the
       detector changed and when the references moved to half a step below the targets.
   * - SR3
     - Met for the stage (en_settle at both EN edges); see DR7 for the bank devices.
