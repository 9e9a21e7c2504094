# Design review: findings and the runs that show them

Each finding of the plan's design review (DAHPA design review of the plan) and of its
second review, with the test or run that shows it and where it stands. Every figure here
is from the schematic (kit devices with junction areas and estimated wire loads; nothing
is drawn yet) and names its bench. The figures are from the benches' runs inside
`signoff run signoff/dahpa.toml` when `.ci/run` ran on a clean clone of commit eb39f31;
"at every corner" means its tt, ss_hot, ss_cold and ff_cold.

| Finding | Shown by | Where it stands |
|---|---|---|
| DR1 Efficiency and full-power budgets did not add up | pa_full at every corner (pstage_mw, eff_pct, pout_dbm) | Shown at tt: stage 2.02 mW, efficiency 47.0%, P_OUT -0.2 dBm. ss_hot: 1.18 mW, 36.9%, -3.6 dBm; ff_cold: 2.67 mW, 42.8%, +0.6 dBm. Not shown at ss_cold: 0.53 mW, 17.0%, -10.4 dBm (eff_full and pout_full pending). Extracted figures: not yet, no layout. |
| DR2 Bias DACs ratioed to VDD could not hold "near VT" | bias_dac bench, rows bias_vt_n and bias_vt_p (stage device's Vgs - VT at the default code) at every corner | Shown: N -0.007 / -0.005 / -0.086 / -0.012 V and P +0.015 / -0.024 / -0.069 / +0.086 V at tt / ss_hot / ss_cold / ff_cold, within +-0.1 V, with one default code (N 8, P 9). |
| DR3 The -8 dBm level budget treated the detector as linear | det bench (held voltage against tone amplitude, slope; flip point with the tt reference), row det_drift, at every corner | Held 32.1 / 47.7 / 69.5 mV at -8 / -6 / -4 dBm, slope 0.48, coupling 0.86 at tt. Drift of the -8 dBm flip: -0.03 dB ss_hot, +0.31 dB ff_cold, -0.69 dB ss_cold: over the 0.45 dB budget line at ss_cold (pending). The mismatch run of the detection chain's offset is not built yet. |
| DR4 Acquisition and ripple of the peak hold trade against each other | det bench (acq_ns to 0.5 mV, ripple_mv, reset_ns), row det_acq; cal_xtor's first_strobe_err_db | Shown: acquisition 37 ns tt, 71 ns ss_hot, 65 ns ss_cold, 18 ns ff_cold, within the logic's M = 4 cycles (80 ns); ripple 0.7 to 1.2 mV. The model's fitted ddt: not built yet. |
| DR5 The search decided its MSB while the PA was still starting | cal_xtor (err_db, first_strobe_err_db), at every corner | Shown at tt: the start state holds pa_en and det_en for N_START = 8 cycles; the envelope moved 0.016 dB in the 60 ns before the first decision; result code 23, -8.007 dBm (ss_hot -7.96, ff_cold -7.46 dBm). At ss_cold the result is 1.82 dB off: even the full-power code gives only -9.8 dBm there, so the search ends at code 0 (func pending). The logic bench case on the start state: not built yet. |
| DR6 EN edges dumped VM and restarted the gate bias | pa_step en_settle_ns | Shown: EN turn-on to 1 dB in 75 ns at tt (161 ns ss_hot, 102 ns ss_cold, 41 ns ff_cold). EN low clamps the gates and holds lo_buf's output at VDD/2, so VM and the coupling caps keep their charge. |
| DR7 Gate oxide overstress, unseen by the planned stress figure | pa_full and pa_step vstress_v (worst \|Vgs\|, \|Vgd\|, \|Vds\| of every device of pa_stage, bank_c1 and bank_c2), rows vstress_full and vstress_step | Shown at tt (1.81 / 1.92 V), ss_hot and ss_cold. Not shown at ff_cold: 1.99 V at full power and 2.10 V across the EN and code edges, from D's swing (pending). |
| DR8 The model gave the logic nothing to read | the cal_model bench (row level_cal) | Not built yet: the model is not written. |
| DR9 Figures were taken inside transients | pa_full drift_db (row drift_full); cal_xtor's 200 ns settle before its window | Shown at tt (0.007 dB) and ff_cold (0.001 dB); not at ss_hot (0.14 dB) and ss_cold (0.17 dB) (pending). cal_xtor measures 200 ns after cal_done. |

## Second review of the plan

Cases found by reading the plan and the specification; each was checked against what is
built here.

| Case | Shown by | Where it stands |
|---|---|---|
| Rows judged on extracted layout can pass on schematics (eff_full, pout_full, model_agree in a configuration of kind models) | signoff's table marks each figure "on the schematic"; signoff/pending's layout item | Held for the plan. Nothing is drawn yet, so every figure is schematic and says so. The rule for when the layout lands (pa_full and model_check simulate the extracted pa_stage, bank_c1 and bank_c2, and fail if one is missing or stale) stands in signoff/pending under layout. |
| VREF refitted at each corner would hide the detector's drift | benches/levels.inc (one committed VREF - VCM per level: 32.5, 48.3, 70.3 mV, from the det bench at tt without mismatch); det_drift; cal_xtor | Held for the plan; fixed. cal_xtor and the det bench use the same three values at every corner; the drift shows (ss_cold -0.69 dB, pending). cal_model will use them too. |
| Each EN turn-on overstresses an output device when both gates share one buffer output idling at a rail | pa_step vstress_v across the EN edge, row vstress_step | Held for the plan; fixed another way: lo_buf's output is three-stated with EN low and held at VDD/2, its running average, so neither coupling cap restarts a supply away from its charge. vstress_step 1.92 V at tt. At ff_cold it reads 2.10 V over the whole run against 1.99 V in pa_full's steady window; where in the run the 2.10 V falls has not been traced yet (pending). |
