Design review
=============

The findings of the reviews of the plan (R1 to R9, S1, S2, U1 to U5), of the review of the first cut
of the whole circuit (T1 to T6), of the drawn blocks and the model (V1 to V4), of the modes section (W1 to
W6), of the modes' first landing (X1 to X7), of the repair plan (Y1 to Y5), and the project's own (P1
on). Each row gives the failing case, its severity, the fix or the reason for none, the test or run
that covers it, and its status. "CI" is `signoff run` on the configurations in signoff/, as `.ci/run` makes it; "crossings" is `make
crossings`, recorded in doc/records/crossings.md. A figure names its bench and says whether it comes
from the schematic or the extracted layout.

Severity: high, a row of the specification or a check fails; medium, a margin or a record is wrong and
a later change would fail a row; low, the project's form.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 18 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - Follower gates at vdd: the guard never decides and its corrective gate is never off; leakage 2 to 6% at ff_hot, DC rejection 34 to 39 dB
     - high
     - NMOS followers behind PMOS copies, follower gates from a vss-referred replica, rail-to-rail stage, long-L NMOS corrective (spice/pb_guard.spice)
     - rows corrective_leakage, rejection_dc (CI, every corner); guard_decision (signoff/pb_guard.toml)
     - Met in CI at every corner (README results)
   * - R2
     - A kick on the NMOS line makes the guard sense its own kick
     - high
     - kick on pg by the NMOS corrective; icopy from the NMOS line (spice/pb_top.spice)
     - rows one_crossing, crossing_stable and their schematic pair at codes 0, 8, 15 (CI); release_high; faults corrective_pmos_to_vdd, kick_on_icopy
     - Met in CI at every corner and code; corrective_pmos_to_vdd caught; kick_on_icopy a listed miss (signoff/pending): the driver refuses that circuit and prints no figure
   * - R3
     - A sweep that stops early or ends at the wrong voltage reads as one stable crossing
     - high
     - pucker_bias/loopbreak.py refuses wrong ends, missing, non-monotonic or non-finite points, convergence aids, up/down disagreement, an undecided span, a start-up point on no crossing or an unstable one
     - tests/test_loopbreak.py, a case for each
     - Done
   * - R4
     - The settle figure was measured against the run's own end
     - high
     - benches/settle.ctl: an independent reference (the .op for ramps, the value before the event for releases); no value when the run ends away from it
     - tests/test_settle.py; rows ``settle_*`` (CI)
     - Met in CI at every corner
   * - R5
     - The guard's stability step measured simulator noise
     - medium
     - step into the active follower's input node, tightened tolerances, no value below 100 x vntol (benches/fvf_step.sp)
     - row guard_loop_overshoot (CI)
     - Met in CI at every corner, on the extracted guard
   * - R6
     - Trim span and step did not add up
     - medium
     - ladder specified in R: 21 equal units, +20% at code 0, -17.5% at code 15, about 2.5% a code
     - rows trimmed_low, trimmed_high (CI); loop-break at codes 0, 8, 15 (CI); ramp_code at codes 0 and 15 (crossings)
     - Met in CI; codes 0 and 15 settle in 5.2 to 8.3 us at every crossing (crossings record)
   * - R7
     - A square-law core misses the untrimmed window
     - high
     - M2 in weak inversion, so I ~ n\*UT\*ln(K)/R
     - rows function_corners_low, function_corners_high (CI); function_low/high at the crossings
     - Met in CI and at every crossing (7.16 to 14.69 uA at code 8)
   * - R8
     - 20 um2 a device cannot give 1% matching
     - high
     - outputs from pb_mirrors' own strong-inversion diode, areas from the formula
     - rows mismatch_sink, mismatch_source, 30 fixed seeds (CI)
     - Met in CI (30 seeds)
   * - R9
     - The threshold band ignored res_xhigh_po's temperature coefficient
     - medium
     - band stated twice (0.35 to 0.68 uA simulated, 0.30 to 0.86 uA with the coefficient); see U5 for how the coefficient is applied
     - row ithr_band (signoff/pb_thr.toml); ithr_band_tc at ss_cold_rx and ff_hot_rx (crossings)
     - Met: ithr 0.308 to 0.815 uA with the coefficient applied, extracted pb_thr (crossings record)
   * - S1
     - Rejection below 40 dB at codes that close several trim switches, judged at code 8 only
     - high
     - closed switches together at most 20 ohm at any code; psrr judged at codes 0 and 15 too
     - rows rejection_dc_code0, rejection_dc_code15 and their 1 MHz pair (CI)
     - Met in CI at every locked corner; code 15 misses at one crossing where it is never the trimmed code (T1)
   * - S2
     - The crossings omitted fast and hot at low supply, and passives against transistors
     - medium
     - the crossings list in the plan, run by make crossings
     - crossings record; signoff/pucker_bias_crossings.toml (CI) for the cases that failed
     - Done: crossings record; failures kept in signoff/pucker_bias_crossings.toml
   * - T1
     - Rejection misses 40 dB at codes other than 8 and at 125 C, 1.7 V (35.7 dB code 0 ss_cold; 34.6 to 34.8 dB code 8 with res low, 125 C, 1.7 V)
     - high
     - pb_core: cascode gates from replicas at the branch's density, second cascodes on the wrong-rail drains, replica ladder trimmed with R, trim switches W=400; output paths: pg unit W/L 1.5x, vcp from an lvt replica of the output cascode (doc/design-notes.md)
     - psrr at codes 0, 8, 15 at every locked corner (CI); core_alone; the hot 1.7 V crossings in signoff/pucker_bias_crossings.toml (CI)
     - Met: DC 49.1 dB or more at every locked corner and code, 49.85 dB or more at code 8 and the trimmed code at every crossing (schematic); code 15 at ss, res low, 125 C, 1.7 V gives 37.9 dB, printed since it is never the trimmed code there
   * - T2
     - The loop-break start-up needed gmin stepping at sf, -40 C, 1.7 V, res high, code 15, and was refused
     - medium
     - the start-up transient starts from rest (uic)
     - tests/test_loopbreak.py::test_startup_deck_starts_from_rest; loopbreak at sf_cold_lv_reshigh (crossings)
     - Done: one stable crossing at sf_cold_lv_reshigh at codes 0, 8, 15 (crossings record)
   * - T3
     - The review table was not where the specification puts it
     - low
     - this file, doc/design_review.rst
     - this file
     - Done
   * - T4
     - Inner nets that benches reach would lose their names once drawn
     - high
     - every port and every inner net a bench reaches is labelled on metal (pb_guard: sgc, sgt, a, vb, h, cg; pb_thr: nd; pb_core: ng, pcg, ncg)
     - fvf_step, leak, release_high on the extracted guard (CI)
     - Met: every bench probe of an inner net worked on the extracted guard
   * - T5
     - Drawn blocks would fail LVS on their own wire loads
     - high
     - drawn blocks hold no ideal element; the route estimates between blocks are capacitors in spice/pb_top.spice
     - lvs in signoff/pb_core.toml, pb_thr.toml, pb_guard.toml (CI)
     - Met: LVS match for each drawn block
   * - T6
     - Comments and file openings did not read as the house style
     - low
     - short lower-case labels, the reason for a size beside the device, a deck's title line only; explanations in doc/design-notes.md
     - reading spice/, benches/, layout/
     - Done for spice/, benches/ and layout/
   * - U1
     - The rejection budgets did not add up at 1.95 V
     - high
     - one ledger per output at 1.95 V: core with switches 0.2%/V, guard 0.01%/V, path 0.2%/V
     - rows rejection_dc at every code (CI); core_supply_slope (signoff/pb_core.toml)
     - Met: core alone 0.045 to 0.130 %/V at every corner, code and crossing (core_alone, schematic); each output path 0.04 to 0.14 %/V at 1.7 V, 125 C
   * - U2
     - The core's self-biased cascodes slide with the trim code
     - high
     - replica-biased cascodes (no Rbp, Rbn), the NMOS replica on a ladder trimmed with R
     - core_alone margins at codes 0, 8, 15 at ff, res low, 125 C, 1.7 V (crossings)
     - Met: Mp1, Mp2, Mpc1, Mpc2 at least 66 mV above Vdsat at codes 0, 8, 15 at ff, res low, 125 C, 1.7 V (core_alone, schematic)
   * - U3
     - The source outputs had no room for their path budget at 1.7 V and 125 C
     - high
     - pg unit W/L raised 1.5x; vcp from an lvt l=1.5 replica of the output cascode; source compliance restated as vdd - 0.69 V at 1.7 V, 125 C
     - psrr at the hot 1.7 V crossings (signoff/pucker_bias_crossings.toml, CI)
     - Met: main 116 to 131 mV and cascode 113 to 231 mV above Vdsat at 1.7 V, 125 C, code 8 (schematic); psrr at the hot 1.7 V crossings 50.3 dB or more at code 8
   * - U4
     - Extraction puts capacitance from pg to vss, and the plan took pg out of the n-well
     - medium
     - Rbp beside the PMOS mirror, pg and pcg over the n-well, pg's capacitance to vss budgeted at 5 fF with pb_top's routes
     - extracted pg capacitance (signoff extract); rejection_1mhz rows on the extracted core (CI)
     - Met: pg 0.26 fF to vss in the extracted pb_core, 2.26 fF with pb_top's route estimate (budget 5 fF); the pg decoupling was kept at eight capacitors, sized on the schematic; the extracted core costs up to 1.1 dB at 1 MHz at codes 0 and 15 and none at code 8
   * - U5
     - The resistor's temperature stand-in could not reach the drawn pb_thr
     - medium
     - the sheet-resistance corner parameter; a plain number does not override the kit's definition, which holds a random term, so the value is given in the kit's own form
     - ithr_band_tc at ss_cold_rx and ff_hot_rx on the extracted pb_thr (crossings)
     - Done: the kit's own form reaches the schematic and the extracted pb_thr (ithr 1/1.167 and 1/0.815 of the plain corner)
   * - V1
     - The macro's .op at ss_cold (code 8, pd low, blocks 1 to 3 extracted) failed dynamic gmin, true gmin and source stepping and converged only by ngspice's transient op; at tt dynamic gmin failed
     - medium
     - three attempts at a circuit cure, none kept (doc/design-notes.md, operating point): the corrective at l=16 (passes by the solver's luck), a 1.03 Mohm DC path on vcp, a 47 kohm resistor under the corrective; the fallback's point at ss_cold lies inside the wake-up timer, so the benches give ngspice's transient op 40 us
     - bench op: .op with the transient fallback switched off at pd low and pd high, rows op_converges_pd_low and op_converges_pd_high (CI, every corner)
     - Met in CI at every corner and at codes 0, 8 and 15 (pd low and high) after attempt 6 of X3 (pb_casbias without a loop of its own); tt, code 8, pd low converges only by source stepping, and five decks still need the fallback (X3, signoff/pending)
   * - V2
     - The loop-break driver printed no figure when the start-up rested in an undecided dead state, so kick_on_icopy was no catch and the guard-less core was refused instead of reported with two points
     - medium
     - an undecided span that holds the start-up's resting pg counts as one stable crossing, placed there; a span that holds no resting point is still refused (pucker_bias/loopbreak.py, doc/loopbreak.md)
     - tests/test_loopbreak.py (a guard-less core curve, a toy that rests dead end to end); fault kick_on_icopy (CI)
     - Done in the driver; the guard-less core and kick_on_icopy print two stable crossings at ss_cold; at tt that core is not dead in DC and the driver still refuses, so kick_on_icopy stays a listed miss (signoff/pending)
   * - V3
     - The start-up handed the loads 45 to 80 uA for 1 to 2 us after a 1 us ramp
     - high
     - outputs steered to a dump at each cascode's drain until the wake-up timer has run (pb_mirrors, pb_ztc, pb_wake)
     - rows ramp_fast_overshoot, ramp_slow_overshoot, wake_overshoot (CI, every corner)
     - Met: overshoot at most 0.35% after a 1 us ramp, 0.30% after 1 ms, 0.35% after a wake-up, at steps of at most 1 ns over the hand-over (X4; worst corner, extracted blocks 1 to 3)
   * - V4
     - The 1 MHz and 10 MHz rejection margins were under 1 dB at ss_cold, set by the undrawn pb_mirrors
     - medium
     - to be raised to 2 dB before pb_mirrors is drawn (the next step of the order of work); the steering devices must not take from these rows
     - rows rejection_1mhz, rejection_1mhz_code0, rejection_1mhz_code15, rejection_10mhz (CI)
     - Open for the drawing of pb_mirrors; now 26.4 dB at 1 MHz (code 0) and 12.2 dB at 10 MHz (code 8), ss_cold, with the steering in place
   * - W1
     - In power-down the casbias start-up PMOS sees the whole supply: 20 to 37 uA
     - high
     - a series NMOS gated by pdib in its drain (spice/pb_casbias.spice)
     - rows pd_supply_current, pd_supply_current_hot (bench pd_idle, CI, every corner)
     - Met in CI: 0.59 / 0.15 / 182 nA in power-down at tt / ss_cold / ff_hot
   * - W2
     - A timer charged by a copy of pg counts the start-up overshoot and loads pg with 23 to 52 fF
     - high
     - the timer is charged by itim, one more unit on the guard's ithr diode, on a MOS capacitor read near vdd/2, tied to vdd once en rises; nothing of the timer on pg
     - rows wake_timer, wake_timer_margin, wake_core_error (CI); the wake bench at ss_cold_rx and ff_hot_rx (crossings record)
     - Met at the locked corners: timer 7.8 to 11.7 us, margin 1.45 us or more; missed at ss_cold_rx (12.75 us, crossings record), listed in signoff/pending
   * - W3
     - A blocking output gate spikes the outputs at release and cannot meet both the rejection ledger and the leakage budget
     - high
     - steering at each output cascode's drain: a pass gate to the pin while en is high, a dump to vss (sources) or vdd (sinks, itc) while en is low; rdy follows en
     - rows wake_overshoot, wake_early, ramp_fast_overshoot, pd_output_current, and the rejection rows at codes 0, 8, 15 and itc's (CI)
     - Met with the ordered release restored (en first, enb slow, the dumps held near the pin's level, rdy after enb, the enb keeper's gate following rdy slowly): wake overshoot 0.35% or less, error while rdy is high 0.10% or less at every corner
   * - W4
     - rdy stayed high while the supply was too low for the outputs (ithr falls with the supply)
     - high
     - a supply detector in pb_wake (a switched res_high_po divider against pb_ztc's vref) holds the timer in reset below about 1.6 V
     - bench detector (trip, release, hysteresis), bench brownout (dips to 0.9 and 1.2 V), row ramp_slow_rdy_above_trip (CI, every corner)
     - Met: trip 1.569 to 1.588 V, release 1.635 V or less, hysteresis 46.7 mV or more; with the detector's reference cure restored (a missing vref reads as a low supply) rdy rises on the 1 ms ramp at 1.630 V or more
   * - W5
     - itc's temperature and accuracy budgets failed with ladder units and a PMOS threshold
     - high
     - CTAT from an nfet_01v8 Vgs over long res_high_po bodies, slopes cancelled at 42.5 C, the CTAT resistor trimmed by the core's code; hand budget of the residue in doc/design-notes.md
     - rows itc_tempco, itc_tempco_corners (bench itc_temp), itc_trimmed_low, itc_trimmed_high (bench trim) (CI)
     - Met in CI: 35 ppm/C at tt, 98 at the process corners; itc at the trimmed code 9.67 to 10.31 uA; the hand budget gives 97 ppm/C at tt with the kit's head coefficients, which ngspice's models drop
   * - W6
     - Copies of pg outside the core load pg to vss
     - medium
     - pb_ztc's pg copies are cascoded
     - pg's capacitance to vss measured at 1 MHz with pb_ztc alone (doc/design-notes.md, pb_ztc); rows rejection_1mhz* and rejection_itc_1mhz (CI)
     - Met: 1.45 fF at tt, 0.12 fF at ss_cold, 0.09 fF at ff_hot (pb_ztc alone, schematic); itc rejection at 1 MHz 29.1 dB or more
   * - X1
     - The loop-break refusals that took out the ordered release and the detector's reference cure came from a false root of the kit's res_xhigh_po (r1 at 269 V, r4 at 4e10 V, rt at 3.04 V over a 1.70 V supply, ithr's diode collapsed, the corrective held on), struck where pb_wake switches within one 0.1 s sweep step; under 30 mismatch samples the landed tree was refused 5 of 30 at ss_cold
     - high
     - a rails check on pb_thr's chain and ithr in every run that holds pb_thr (benches/rails.ctl in the decks; the driver, trim.py and model.py from the same limits), no figure on a trip, naming the node and the time; the loop-break sweep refines each step where pb_wake switches or the check trips; both cures restored
     - tests/test_loopbreak.py (recorded sweeps with and without the root, the limits file); every deck of signoff/pucker_bias.toml (CI); make lb-mismatch (doc/records/loopbreak_mismatch.md)
     - Met: one stable crossing at every code and locked corner on both netlists (CI), and in 60 of 60 mismatch samples at tt and ss_cold, codes 0 and 8 (make lb-mismatch at 5baa2a1, extracted blocks 1 to 3); the ordered release and the detector's reference cure are back in; no figure comes from a run off the rails
   * - X2
     - The supply detector's release rises above the lowest supply at a cold fs corner (1.724 V at code 15), so the outputs are never released
     - high
     - the window budget of the detector (release + 3 sigma <= 1.67 V, trip - 3 sigma >= v_fail + 20 mV, at codes 0, 8 and 15)
     - detector rows at three codes (to come)
     - Open: the next step of the order of work (the detector's window)
   * - X3
     - The operating point needed the transient fallback away from code 8 (code 15 at ss_cold), and psrr, fvf_step and itc_temp converged at ss_cold only by it
     - high
     - pb_casbias without a self-biased loop of its own: the vcn branch's cascode gate from a half-size copy fed by pg alone, no start-up device (spice/pb_casbias.spice); the op benches at codes 0, 8 and 15, pd low and high
     - rows op_converges_pd_low and op_converges_pd_high at trim codes 0, 8, 15 (CI, every corner); the decks' optran lines
     - Partly met: op and op_pd converge without the fallback at codes 0, 8 and 15, pd low and high, at the three corners (CI), and seven decks run with it off; brownout, detector, pd_cycle, itc_temp and mismatch still need it at tt (and itc_temp at ff_hot), nine attempts recorded (signoff/pending, decks:transient_fallback)
   * - X4
     - The overshoot figure depended on the transient's time points (22.6% and 89.4% on nearly equal circuits)
     - medium
     - each overshoot bench runs twice: the first run finds the hand-overs, the second takes them at steps of at most 1 ns (breakpoints every 1.5 ns, checked) and prints the charge onto each pin above its reference in fC (benches/handover.ctl, ready.ctl)
     - rows wake_overshoot, ramp_fast_overshoot, ramp_slow_overshoot (CI, every corner)
     - Met: 0.03 to 0.35% at every corner (wake, ramp_fast, ramp_slow; extracted blocks 1 to 3), the worst charge 36 fC on the sinks at ff_hot
   * - X5
     - The 1 MHz and 10 MHz margins shrank with the modes (26.38 dB at code 0, ss_cold; 12.15 dB at 10 MHz)
     - medium
     - to be raised to 28 dB and 14 dB before pb_mirrors and pb_casbias are drawn (project goals)
     - rows rejection_1mhz_code0, rejection_10mhz (CI)
     - Open: 26.32 dB at 1 MHz (code 0) and 11.92 dB at 10 MHz (stretch, missed) at ss_cold; the next step of the order of work
   * - X6
     - vref follows the core's start-up overshoot, so the detector holds the timer in reset after each rescue
     - medium
     - a vref whose PTAT share does not follow the core's instantaneous current, or a budgeted hold (with X2)
     - rows wake_timer and wake_timer_rx (to come)
     - Open: the next step of the order of work; the timer is 11.5 us at ss_cold against 12
   * - X7
     - The block diagram named a port, idet, that the landed netlists did not have
     - low
     - README and datasheet diagrams drawn from spice/pb_top.spice (idet is a port again with the detector's reference cure)
     - reading README.md, doc/datasheet.md against spice/pb_top.spice
     - Done
   * - Y1
     - v_fail read on the macro as it is equals the trip
     - high
     - v_fail with the detector's decision held at supply good through a kit transistor
     - detector bench (to come)
     - Open: the next step of the order of work
   * - Y2
     - The loop-break sweep switches the whole of pb_wake within one 0.1 s step, so the headline rows passed or failed by chance
     - high
     - the driver reruns each span where alive, the detector's decision or en changes, or where the rails check trips or ngspice stops, from rest with that span at fine steps (1 mV in 1 us, held to 30 us, steps of at most 1 us), up to four passes, and prints each span; the opening supply ramp at fine steps
     - tests/test_loopbreak.py (span finder, pass limit, PWL builder); rows one_crossing, crossing_stable and their schematic pair (CI); make lb-mismatch
     - Met: every refined span printed; under mismatch two to four passes a code, the root struck only in coarse steps that were then refined (doc/records/loopbreak_mismatch.md); the pass limit of 4 was reached by one tt sample
   * - Y3
     - The timer's spread (2.5:1 over the _rx crossings) is wider than its window
     - medium
     - an R*C timer
     - rows wake_timer at the _rx crossings (to come)
     - Open: the next step of the order of work (crossings:wake_timer_rx in signoff/pending)
   * - Y4
     - The detector's budget leaves no room for mismatch or for the hold
     - high
     - release + 3 sigma and trip - 3 sigma within the window at codes 0, 8 and 15
     - 30-sample detector runs (to come)
     - Open: the next step of the order of work
   * - Y5
     - On a fast brown-out rdy stays high while the outputs are wrong
     - medium
     - rdy falls no later than en; the datasheet gives the fastest dip that rdy flags
     - brownout benches with their fall rate (to come)
     - Open: the next step of the order of work
   * - P1
     - Under the sign-off command's ngspice settings every .dc point is a fresh operating point
     - high
     - the loop-break sweep is a quasi-static transient from rest
     - tests/test_loopbreak.py (deck text, end-to-end toy runs)
     - Done
   * - P2
     - The core alone rejected the supply by only 38 dB at ss_cold
     - medium
     - longer PMOS cascodes; superseded by T1
     - as T1
     - Superseded by T1; met
   * - P3
     - pfet_01v8_lvt's mismatch coefficient is 10.89 mV\*um, not the 5.9 that the plan used
     - high
     - source outputs of 16 units (320 um2)
     - row mismatch_source (CI)
     - Met in CI
   * - P4
     - rejection_1mhz_code15 25.6 dB at ss_cold
     - medium
     - six pg decoupling capacitors instead of four
     - row rejection_1mhz_code15 (CI)
     - Met in CI
   * - P5
     - The loop-break sweep stopped at its first timepoint at ff, -40 C, 1.7 V, code 8: set trim pins at vdd while the supply was still at 0 V
     - high
     - a set trim pin follows the supply's ramp in both decks
     - one_crossing at ff_cold_lv (signoff/pucker_bias_crossings.toml, CI)
     - Met at ff_cold_lv in CI (signoff/pucker_bias_crossings.toml)
   * - P6
     - A Magic script that failed left the previous GDS, and make layout passed on it
     - medium
     - make layout removes the GDS before it runs each script
     - a planted layout fault's build (guard_unit_wrong_side)
     - Done
   * - P7
     - A schematic fault of the guard no longer reached the extracted loop-break once the guard was drawn
     - medium
     - corrective_pmos_to_vdd is judged on one_crossing_schematic
     - faults (CI)
     - Caught in CI
   * - P8
     - ramp_fast's reference at ss_cold came from ngspice's transient-op fallback, solved at the ramp's t = 0 value (a 0 V supply), once two drawn blocks were extracted
     - high
     - the ramp benches hold the supply at its DC value for the operating point and set the ramp after it
     - rows settle_ramp_1us, settle_ramp_1ms at ss_cold (CI)
     - Met in CI
   * - P9
     - the loop-break driver prints no figure for the slip kick_on_icopy, which the fault check counts as no catch
     - medium
     - none in the driver (refusing is right); a second entry of the same patch, kick_on_icopy_startup, is judged by function_corners_low
     - faults (CI)
     - kick_on_icopy a listed miss (signoff/pending); kick_on_icopy_startup caught
   * - P10
     - The model's fit points as operating points: a .dc sweep of the macro needed gmin stepping, source stepping or a transient op at most points (blocks 1 to 3 extracted, every corner)
     - high
     - fit and held-out points are settled windows of quasi-static transients; only the .ac keeps an .op, held to the transient's code-8 window within 0.1%
     - row model_agreement (CI, every corner); tests/test_model.py
     - Met in CI: 0.43 / 0.51 / 0.46% against 2% (extracted)
   * - P11
     - The model's first knee function put a false supply slope on the sources: model DC rejection 46.8 dB against the transistors' 56.7 dB at tt
     - medium
     - a knee with an exponential tail, tanh(x^n)^(1/n); the static slope from the .ac's lowest frequency
     - bench model prints both rejections at DC, 1 MHz, 10 MHz (CI); test_fit_recovers_known_parameters
     - Model within 0.6 dB of the transistors at each corner and frequency (doc/design-notes.md)
   * - P12
     - A supply PWL of 10,000 points given by alter in a control section was dropped without a message: the aggressor ran on the previous stimulus
     - medium
     - the aggressor has its own deck with the PWL in the netlist
     - row model_aggressor (stretch, CI); test_aggressor_is_prbs7_with_1ns_edges
     - Printed in CI: 0.67 to 1.44%
   * - P13
     - pb_core drew 20.8 uA at ff_hot against the architecture's 20 uA block budget (bench core_branch's supply reading); the pdg follower's sink took 2.1 uA
     - low
     - Mfs at l=8 (spice/pb_core.spice, layout/pb_core.tcl)
     - bench core_branch prints the block's supply current (signoff/pb_core.toml, CI)
     - 19.7 uA at ff_hot, extracted
   * - P14
     - model/pb_model.va's defaults were placeholders: a bare .model card put itc 3.07% off the transistors, tt, code 0
     - high
     - defaults set to the tt fit
     - row model_defaults (tt); test_params_defaults_are_the_va_defaults
     - Met in CI at 5109afb: 0.112% at tt (extracted)
   * - P15
     - Documents claimed more than held: rdy pulsing in a 1 us ramp, reverse pin current before rdy, the brown-out row, aggressor ripple, rdy on code changes
     - medium
     - documents corrected
     - no bench yet; pending rows modes:rdy_ramp_pulse, modes:brownout_rdy_error
     - Open
