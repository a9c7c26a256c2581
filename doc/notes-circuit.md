### The restored cures held to their rows

Commit 1477503 (ordered release and the detector's reference cure restored), blocks 1 to 3 extracted,
blocks 4 to 7 schematic: `signoff sim signoff/pucker_bias.toml BENCH --corner tt,ss_cold,ff_hot -j 2`
for every bench but loopbreak, loopbreak_schematic and model; mismatch at tt (30 samples). Figures are
tt / ss_cold / ff_hot.

| row | limit | figure | |
|---|---|---|---|
| wake_overshoot | <= 2 % | 0.52 / 0.47 / 0.57 | met |
| ramp_fast_overshoot | <= 2 % | 0.33 / 0.36 / 0.56 | met |
| ramp_slow_rdy_error | <= 2 % | 0.99 / 0.60 / 0.94 | met |
| ramp_slow_rdy_above_trip | >= 1.5 V | 1.631 / 1.652 / 1.647 | met |
| wake_timer | <= 12 us | 9.54 / 11.46 / 7.76 | met |
| wake_running_current | <= 2 uA | 1.22 / 1.08 / 1.37 | met |
| wake_rdy, wake_settle | <= 20 us | 12.9 / 15.1 / 10.8; 12.1 / 14.0 / 10.3 | met |
| wake_early, wake_rdy_error, wake_core_error | <= 2 % | worst 0.54, 0.99, 0.37 (ff_hot) | met |
| wake_timer_margin | >= 0 us | 2.89 / 5.22 / 1.47 | met |
| ramp_fast_rdy_error, ramp_fast_core_error | <= 2 % | worst 1.01, 0.37 (ff_hot) | met |
| ramp_slow_overshoot, ramp_slow_core_error | <= 2 % | worst 0.030, 0.083 | met |
| settle_ramp_1us / 1ms / release_high / release_low | <= 20 us | worst 15.2 / 0 / 14.2 / 12.7 (ss_cold) | met |
| function_corners_low / high | >= 5 / <= 20 uA | 7.273 / 14.428 | met |
| rejection_dc (code 8) | >= 40 dB | 56.3 / 50.0 / 60.9 | met |
| rejection_1mhz (code 8) | >= 26 dB | 32.0 / 29.2 / 34.7 | met |
| rejection_10mhz (stretch) | >= 12 dB | 14.5 / 11.91 / 17.3 | missed at ss_cold (12.2 at 25b1327) |
| rejection_dc_code0 / code15 | >= 40 dB | worst 48.6 / 49.9 (ss_cold) | met |
| rejection_1mhz_code0 | >= 26 dB | 29.8 / 26.25 / 33.0 | met, 0.25 dB of margin |
| rejection_1mhz_code15 | >= 26 dB | 32.7 / 29.05 / 35.7 | met |
| rejection_itc_dc / 1mhz | >= 40 / 26 dB | worst 49.2 / 28.7 (ss_cold) | met |
| pd_cycle (six rows) | <= 20 us | worst 15.7 (in-ramp rdy, ss_cold) | met |
| brownout settle (0.9 V, 1.2 V) | <= 20 us | 7.8 / 9.2 / 6.5; 7.4 / 9.1 / 6.1 | met |
| brownout_rdy_error, brownout_core_error | <= 2 % | 0.55 / 1.00 / 1.17; worst 0.050 | met |
| brownout rdy drops, timer resets (four rows) | 1 | 1 at every corner | met |
| detector_trip / release / hysteresis | 1.5-1.7 V / < 1.7 V / >= 30 mV | 1.569 / 1.588 / 1.585; 1.615 / 1.635 / 1.632; 46.7 / 47.2 / 47.2 | met |
| pd_supply_current (tt, ss_cold), _hot | 100 / 2000 nA | 0.64 / 0.19; 196 | met |
| pd_output_current | <= 10 nA | worst 0.22 (ff_hot) | met |
| corrective_leakage | <= 1 % | worst 0.00028 | met |
| guard_loop_overshoot | <= 20 % | worst 9.6 | met |
| mismatch_sink / source (tt) | <= 1 % | 0.63 / 0.45 | met |
| supply_current (tt) | <= 100 uA | 37.7 | met |
| itc_tempco (tt), itc_tempco_corners | 100 / 200 ppm/C | 36.6; 97.7 / 39.5 | met |
| vref band | 0.576 to 0.624 V | 0.5971 to 0.6062 | met |
| trimmed_low / high, itc_trimmed | 9.5 to 10.5 uA | 9.975 to 10.141; 9.67 to 10.31 | met |
| op_converges_pd_low (code 8) | 1 | 1 / no value / 1 | missed at ss_cold (below) |
| op_converges_pd_high (code 8) | 1 | 1 / 1 / 1 | met |

With `--corner` the tt-only rows function_typical_low and high and the tt and ss_cold row
pd_supply_current are also judged at the other corners, where they read as missed; at their own corners
they are met. core_alone gives no figure on this configuration (its `@m` probes need the schematic);
it has no row here.

The four rows that had been open (wake_overshoot, ramp_fast_overshoot, ramp_slow_rdy_error,
ramp_slow_rdy_above_trip) are met at the three corners. Nothing in blocks 4 to 7 was changed for them.

**The 10 MHz stretch figure at ss_cold is below 12 dB** (11.91 dB; 12.2 dB before the cures). It is a
stretch row and gates nothing; no cure was tried.

#### Overshoot with 1 ns steps

Scratch copy of benches/wake.sp with `tran 1n 40u 0 1n` (the largest step 1 ns over the whole run),
through a scratch copy of the configuration, `signoff sim build/scratch/step1n/pb.toml wake --corner
tt,ss_cold,ff_hot -j 1`, tree 1477503:

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| wake.overshoot_pct | 0.33 | 0.35 | 1.53 | <= 2 |
| wake.rdy_err_pct | 0.92 | 0.23 | 3.05 | <= 2, missed at ff_hot |
| wake.early_pct | 0.13 | 0.21 | 1.20 | <= 2 |
| wake.timer_us | 9.55 | 11.47 | 7.75 | <= 12 |

With 1 ns steps the overshoot stays inside 2%, but the worst error while rdy is high at ff_hot reads
3.05% against 0.99% with the deck's own steps: an excursion after rdy that the deck's 20 ns steps do
not resolve. Its mechanism was not traced in the time (the waveforms are in the scratch run folder). The
same check of ramp_fast at 1 ns (101 us, about three times the wake run) was not run in the time.

### Operating point at codes 0, 8 and 15 (design review X3, V1)

benches/op.sp and op_pd.sp take a parameter trim_code (the bits as in benches/psrr_code.sp); the rows
op_converges_pd_low and op_converges_pd_high have `at = {trim_code = [0, 8, 15]}`, so each code is a run
of its own. `signoff sim signoff/pucker_bias.toml op op_pd --corner tt,ss_cold,ff_hot -j 2`, tree
1477503 with this bench change, blocks 1 to 3 extracted:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| pd low, codes 0 / 8 / 15 | 1 / 1 / 1 | no point at any code | 1 / 1 / 1 |
| pd high, codes 0 / 8 / 15 | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 1 |

On this tree code 8 fails at ss_cold too (README's 1 / 1 / 1 is from 25b1327, before the cures).

#### Diagnosis on this tree

Scratch replays of the op deck (build/scratch/op, the same header and extracted cells as signoff's
run, `optran 1 1 1 0 1u 0`), ss_cold, code 8, pd low:

| variant | result |
|---|---|
| this tree | no point: dynamic gmin, true gmin and source stepping fail (source stepping stops at 0.542 V) |
| blocks 4 to 7 of 25b1327 | converges by source stepping |
| this tree, pb_mirrors of 25b1327 | fails |
| the detector's tail back on vdd, XNv removed | fails |
| XNv removed alone; XNk, XPtie or XNh removed | fails |

So the cures did not bring in a new failure mechanism: the point stood by source stepping's luck before
them. A quasi-static ramp of every source (0 to 1 over 1 s, from rest, the path source stepping
follows) shows why: the core stays dead up to 0.62 V, the corrective then pulls pg, and at 0.651 to
0.654 V the core jumps (pg 0.34 to 0.012 V, ng 0.107 to 0.528 V): a fold, identical with the blocks of
25b1327.

#### Attempts

**Attempt 4, a pull-down on pg** (10 Mohm from pg to vss in pb_mirrors, scratch): the fold moves down to
0.39 V, the core's own loop taking off through its cascode replicas, which no port of pb_core reaches;
the op still fails. Not kept.

**Bench settings, not cures**: `.options itl1=500`, `itl1=1000 gminfactor=3`, `itl6=500 srcsteps=200`,
`gminfactor=2`: all fail. A nodeset on pg; on pg, icopy and ithr; on 13 nodes of blocks 1 to 7; on
pb_thr's chain (rt, r1 to r7, nd) with and without pg: all fail. A nodeset of all 398 nodes at the
transient op's point converges by Newton at once.

**Attempt 5, pb_casbias without its second loop.** The vcn branch's cascode XPAC had its gate on vcp,
and vcp is made from vcn: a second self-biased loop with its own dead state (vcn low, vcp at vdd), held
off only by the start-up device XPST. The vcn strings taken straight to vcn, XPAC, XPST and XNST
removed: the op converges without the fallback at all 18 cases (codes 0, 8, 15, pd low and high, three
corners, `signoff sim ... op op_pd`), and pd low on the schematic at all nine (scratch). Other rows,
same command over every bench (tt / ss_cold / ff_hot):

| row | before | with attempt 5 |
|---|---|---|
| rejection_dc (code 8) | 56.3 / 50.0 / 60.9 | 53.5 / 47.8 / 58.1 |
| rejection_dc_code0 | 55.3 / 48.6 / 58.4 | 52.6 / 46.6 / 58.1 |
| rejection_1mhz_code0 | 29.8 / 26.25 / 33.0 | 29.9 / 26.36 / 33.0 |
| rejection_10mhz (stretch) | 14.5 / 11.91 / 17.3 | 14.5 / 11.92 / 17.3 |
| ramp_slow_rdy_error | 0.99 / 0.60 / 0.94 | 0.33 / **2.07** / 0.71 |
| ramp_slow_core_error | 0.047 / 0.031 / 0.083 | 0.022 / 0.318 / 0.037 |
| wake_overshoot | 0.52 / 0.47 / 0.57 | 0.33 / 0.37 / 0.54 |
| isrc0, code 8 (uA) | 9.975 / 7.273 / 14.426 | 9.980 / 7.281 / 14.430 |

Every other row stays met. Cause of the miss: without the cascode the vcn branch's pmos strings have
the supply across them, so vcn, and the sinks' mains' Vds that it sets, follow the supply; on the 1 ms
ramp rdy rises at 1.651 V, 50 mV under the final supply, and the sinks are then 2% low at ss_cold.
Strings of three units (three strings, the same current) gave 2.29%: the loss is headroom, not output
resistance. Not kept: pb_casbias is unchanged.

#### State

V1 and X3 stay open: pd low at ss_cold has no point without the transient fallback at codes 0, 8 and
15; pd high converges everywhere. Best figure: attempt 5, all 18 cases met, at the cost of
ramp_slow_rdy_error at ss_cold (2.07%). The cure to try next keeps a cascode on the vcn branch with a
gate that does not come from vcn (a bias from pg alone). Since no tree converges at ss_cold, no deck's
`optran` line was changed; the scratch decks with the fallback off (build/scratch/nofb) were not run to
the end. The decks of pucker_bias/trim.py and model.py (model.py's `optran 1 1 1 100n 200u 0`) share the
macro's op and were not edited.

Proposed line for signoff/pending:

    pucker_bias:spec:op_converges_pd_low  no point at ss_cold (codes 0, 8, 15) without the transient fallback: the core's take-off is a fold on source stepping's path and gmin stepping loses the guard's loop; five attempts recorded; pb_casbias without its vcn-vcp loop converges everywhere but misses ramp_slow_rdy_error at ss_cold (2.07%)
