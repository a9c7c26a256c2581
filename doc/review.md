# pucker-bias: review table

Each finding of the design review of the plan (R1 to R9, folded into the architecture before the first
circuit), of the second review of the plan (S1, S2) and of the project's own findings since (P1 on), with
the test or run that answers it and its status. "CI run" means `signoff run signoff/pucker_bias.toml`
as `.ci/run` makes it; every figure here is from the schematic (no block is drawn yet) and names the
bench that printed it. Figures quoted were read from the sign-off report of the run named in README.md, or from the block-level design-time runs in docs/design-notes.md where the row says block level.

| id | finding | answered by | status |
|---|---|---|---|
| R1 | The guard never decides (follower gates at vdd) and its corrective gate is never off: leakage 2 to 6% at ff_hot, DC rejection 34 to 39 dB | pb_guard: NMOS followers behind PMOS copies, follower gates from a vss-referred replica, rail-to-rail stage, long-L NMOS corrective. Rows corrective_leakage (bench leak) and rejection_dc (bench psrr) at every corner; block-level figures of V(a) and the corrective's gate in docs/design-notes.md | Met on the schematic at tt, ss_cold, ff_hot: leak_pct at most 0.0003% (ff_hot); rejection_dc 40.3 dB at ss_cold (the margin is thin: see P2) |
| R2 | A kick on the NMOS line makes the guard sense its own kick | The corrective's drain is on pg (spice/pb_top.spice); icopy comes from the NMOS line. Rows one_crossing, crossing_stable (and _schematic) at every corner and at codes 0, 8, 15; release_high. Planted faults: corrective_pmos_to_vdd (the corrective pulls pg up in rescue) and kick_on_icopy (the kick on icopy, R2's kind of slip) | Met at the three corners, three codes: one stable crossing each, closest approach of I to zero away from it 0.36 uA or more. corrective_pmos_to_vdd is caught (three crossings, two stable, at every corner). kick_on_icopy is refused by the driver (no figure: at tt the start-up rests at 1.61 V on no crossing), which the fault check counts as no catch: a listed miss in signoff/pending |
| R3 | A sweep that stops early or ends at the wrong voltage reads as one stable crossing | pucker_bias/loopbreak.py fails (no figure, exit 1) on wrong ends, missing, non-monotonic or non-finite points, convergence aids in the log, up/down disagreement, an undecided span below 10 pA, an exact zero, a start-up point matching no crossing or an unstable one; tests/test_loopbreak.py has a case for each, on curves with known crossings, both slopes and a missing sweep, and end-to-end runs of ngspice on a toy top cell | Done. See P1 for the change of sweep method that the sign-off environment forced |
| R4 | The settle figure was measured against the run's own end | benches/settle.ctl: last time after the event outside 2% of an independent reference (.op for the ramps, the value before the event for the releases), 0 if never, no value when the run ends away from its reference; tests/test_settle.py runs it in ngspice on outputs of known shape (slowest output in either place, a late excursion, an output ending away) | Done; settle_ramp_1us, settle_ramp_1ms, settle_release_high, settle_release_low met at every corner (0 to 6.2 us) |
| R5 | The guard's stability step measured simulator noise | benches/fvf_step.sp: 5% of the active follower's input current into its input node (sgc normal, sgt rescue), reltol 1e-5, vntol 1e-9, no value unless the settled change exceeds 100 x vntol; worst of both states | Met at every corner (5.9 to 6.4%, limit 20%) |
| R6 | Trim span and step did not add up | pb_core's ladder is specified in R: 21 equal res_high_po units, code 8 nominal, +20% at code 0, -17.5% at code 15, about 2.5% of R a code; loop-break at codes 0, 8, 15; rows trimmed_low, trimmed_high; crossings at codes 0 and 15 | Met: tt outputs 8.26 (code 0) to 12.42 uA (code 15), steps 2.3% to 3.4%, monotonic (bench trim at tt). The crossings run is not built yet (signoff/pending: crossings) |
| R7 | A square-law core misses the untrimmed window | pb_core's M2 in weak inversion (four copies of M1). Rows function_corners_low/high | Met: code 8 outputs 7.36 (ss_cold), 10.07 (tt), 14.57 uA (ff_hot), inside the 6.5 to 16 uA budget |
| R8 | 20 um2 per output cannot give 1% matching | pb_mirrors: outputs from its own strong-inversion diode, areas from the formula. Rows mismatch_sink, mismatch_source (30 fixed seeds, tt) | Met (sigma 0.50% sinks, 0.47% sources). See P3: the PMOS coefficient that R8 used is the standard-threshold one |
| R9 | The threshold band ignored res_xhigh_po's temperature coefficient | pb_thr sized to the band stated twice; the block-level runs with the resistor scaled by 1.18 (ss_cold) and 0.80 (ff_hot) gave ithr 0.309 and 0.812 uA (band 0.30 to 0.86) and guard margins 2.95 and 2.31 (docs/design-notes.md) | Block level done; the crossings run at macro level is not built yet (signoff/pending: crossings) |
| S1 | Rejection falls below 40 dB at codes that close several trim switches, and is judged at code 8 only | The case holds for the plan: with the plan's 20 ohm a switch (W=40, L=0.15) in a copy of pb_core, bench psrr gave 37.0 dB at code 15 and 39.2 dB at code 8 (ss_cold), 39.4 dB at code 15 (tt). The four trim switches are sized to about 5 ohm each, 20 ohm in all at code 15 (spice/pb_core.spice). The psrr bench also runs code 15; the project's own rows rejection_dc_code15 and rejection_1mhz_code15 judge it at every corner | rejection_dc_code15 met (41.7 dB at ss_cold). rejection_1mhz_code15 missed at the first attempt (25.6 dB at ss_cold) and mended by more pg decoupling (see P4) |
| S2 | The one-off crossings omit fast-and-hot at low supply and passives against transistors | The three corners it names (ff at 125 C and 1.7 V; ss with res low at 125 C and 1.7 V; ff with res high at -40 C and 1.95 V) are in the Makefile's crossings target and in signoff/pending | Not built yet (signoff/pending: crossings) |
| P1 | Under the sign-off command's ngspice settings (ngbehavior=hsa) every .dc point is solved as a fresh operating point: the loop-break .dc sweep needed gmin stepping at most points and ran for minutes | The driver sweeps pg as a quasi-static transient from rest (0.1 s a 1 mV step, read back with linearize); displacement current about 0.15 pA | Done; tests updated (deck text, power-up rows dropped, end-to-end toy runs) |
| P2 | The core alone rejected the supply by only 38 dB at ss_cold | Longer PMOS cascodes in pb_core (docs/design-notes.md) | rejection_dc 40.3 dB at ss_cold, code 8: met, thin margin; to improve with the corners work |
| P3 | The kit's pfet_01v8_lvt has a mismatch coefficient of 10.89 mV*um (models_global.spice), not the 5.9 mV*um that R8 and the architecture used | pb_mirrors' source outputs are 16 units (320 um2) each; row mismatch_source | Met (sigma 0.47%) |
| P4 | rejection_1mhz_code15 25.6 dB at ss_cold, set by the two source outputs | An .ac run at ss_cold: a fifth pg-to-vdd MOS capacitor gave 26.8 dB, a sixth 27.7 dB; four times the vcp capacitor gave +0.02 dB. pb_mirrors' pg decoupling is now six capacitors | Met after the change (27.7 dB at ss_cold, code 15, bench psrr) |
