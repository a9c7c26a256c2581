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

### Attempt 6: pb_casbias with a cascode and no loop of its own (design review X3, V1)

The vcn branch keeps its cascode XPAC, whose gate now comes from vcq: a copy of the vcn and vcp
branches at half width and half current (one string of two pg units into a half-width vcn stack, mirrored
into a half-width vcp stack), uncascoded. vcq hangs on pg alone, vcp is made from vcn as before, so no
node of the block feeds back to its own bias and the start-up device XPST with its switch XNST are gone.
Power-down adds XNPQ (vb to vss) and XPPQ (vcq to vdd). The block draws 7.5 uA at tt (5 before; budget
12), 10.8 uA at ff_hot.

A first variant (6a, scratch only) kept XPAC on vcp and made the vcp branch's sink from its own pg copy
into an nmos diode: it converged everywhere too, but vcp's current then followed the supply and DC
rejection fell to 47.8 dB at ss_cold (50.0 before) and 1 MHz at code 0 to 26.18 dB. With vcq only
XPAC's gate follows the supply, and XPAC's gate barely moves the vcn branch's current.

Commit 115a652, blocks 1 to 3 extracted, blocks 4 to 7 schematic:
`signoff sim signoff/pucker_bias.toml BENCH --corner tt,ss_cold,ff_hot -j 2` for every bench but
loopbreak, loopbreak_schematic and model, and mismatch at tt (30 samples). tt / ss_cold / ff_hot:

| row | limit | before (1477503) | attempt 6 | |
|---|---|---|---|---|
| op_converges_pd_low, codes 0 / 8 / 15 | 1 | 1 / no point / 1 | 1 at all nine | met |
| op_converges_pd_high, codes 0 / 8 / 15 | 1 | 1 at all nine | 1 at all nine | met |
| rejection_dc (code 8) | >= 40 dB | 56.3 / 50.0 / 60.9 | 56.1 / 49.96 / 61.0 | met |
| rejection_dc_code0 / code15 (ss_cold) | >= 40 dB | 48.6 / 49.9 | 48.5 / 49.8 | met |
| rejection_1mhz (code 8) | >= 26 dB | 32.0 / 29.2 / 34.7 | 32.1 / 29.25 / 34.8 | met |
| rejection_1mhz_code0 | >= 26 dB | 29.8 / 26.25 / 33.0 | 29.9 / 26.32 / 33.1 | met, 0.32 dB of margin |
| rejection_1mhz_code15 | >= 26 dB | 32.7 / 29.05 / 35.7 | 32.8 / 29.13 / 35.7 | met |
| rejection_10mhz (stretch) | >= 12 dB | 14.5 / 11.91 / 17.3 | 14.5 / 11.92 / 17.3 | missed at ss_cold, as before |
| rejection_itc_dc / 1mhz (ss_cold) | >= 40 / 26 dB | 49.2 / 28.7 | 49.2 / 28.8 | met |
| supply_current (tt) | <= 100 uA | 37.7 | 40.2 | met |
| mismatch_sink / source (tt) | <= 1 % | 0.63 / 0.45 | 0.61 / 0.38 | met |
| ramp_slow_rdy_error | <= 2 % | 0.99 / 0.60 / 0.94 | 0.35 / **2.79** / 0.71 | artifact at ss_cold (below) |
| ramp_slow_core_error | <= 2 % | 0.047 / 0.031 / 0.083 | worst 0.48 (ss_cold) | met; the same artifact |
| ramp_fast_overshoot | <= 2 % | 0.33 / 0.36 / 0.56 | 0.60 / 0.39 / 0.40 | met |
| wake_overshoot | <= 2 % | 0.52 / 0.47 / 0.57 | 0.55 worst (ff_hot) | met |
| wake_rdy_error | <= 2 % | 0.99 (ff_hot) | 0.98 (ff_hot) | met |
| brownout_rdy_error | <= 2 % | 0.55 / 1.00 / 1.17 | 0.75 / 1.42 / 1.17 | met |
| pd_supply_current (tt, ss_cold), _hot | 100 / 2000 nA | 0.64 / 0.19; 196 | 0.65 / 0.19; 199 | met |
| pd_output_current | <= 10 nA | 0.22 | 0.22 | met |
| isrc0, code 8 (uA) | | 9.975 / 7.273 / 14.426 | 9.975 / 7.273 / 14.426 | |

Every other row of the run is met with figures within a few tenths of the table above (settle, wake,
pd_cycle, brownout, detector, trim, itc, vref, leakage, guard rows). The operating point converges by
dynamic or true gmin stepping in 17 of the 18 cases; tt code 8 pd low needs source stepping.
With `--schematic` (`signoff sim ... op op_pd --corner tt,ss_cold,ff_hot --schematic -j 1`) all 18
converge as well, by Newton, dynamic or true gmin.

Margins at 1.7 V, 125 C, code 8 (scratch copy of the op deck through a scratch configuration,
`--at temp=125 --at vdd=1.7`, and a corner ss, res low, 125 C, 1.7 V): source cascode XPC0 0.091 V above
its Vdsat at ff and 0.125 V at ss, res low (0.091 and 0.125 V before), sink mains 0.117 V, sink cascodes
0.26 to 0.30 V. XPAC, inside the block, keeps 0.082 V at ff and 0.042 V at ss, res low (0.073 and 0.042 V
before); it holds the vcn branch's current, not an output path.

#### ramp_slow_rdy_error at ss_cold is trapezoidal ringing

The run's nodes (scratch copy of benches/ramp_slow.sp writing vcn, vcp, vcq, ng, y0, en, enb, dk0 and
the cascode and pin currents, `signoff sim build/scratch/a6/pb.toml rs_dbg --corner ss_cold`): every bias
node is flat through the ramp, but the sink pin current alternates from one time point to the next
(7.07, 7.47, 7.10, 7.42 uA against 7.276 uA) while the supply ramps, and the alternation stops on the
point where the ramp ends. The deck's largest step is 1 us; trapezoidal integration at that step keeps a
stiff node's response alternating and undamped. The same deck with the original pb_casbias alternates
too (7.23 / 7.30 uA, 0.60%); attempt 6 only changes the amplitude. Same tree, ss_cold:

| deck variant | rdy_err_pct | core_en_err_pct |
|---|---|---|
| as committed (trapezoidal, largest step 1 us) | 2.79 | 0.48 |
| largest step 100 ns | 0.97 | 0.013 |
| `.options method=gear`, largest step 1 us | 0.027 | 0.013 |

So the 2.79% (and attempt 5's 2.07%, same mechanism by all appearances, not rerun) is a simulator
artifact, not a circuit response; the circuit's figure is 0.03%. The deck belongs to the bench set; the
proposal is gear integration, or a bounded step over the rdy window, in ramp_slow.sp.

#### loopbreak_schematic at ss_cold lands on res_xhigh_po's false root

`signoff sim signoff/pucker_bias.toml loopbreak_schematic --corner ss_cold`: refused, "up sweep finds 1
undecided spans" at code 8 (codes 0 and 15 one crossing each, 0.871 and 0.833 V). The same driver on the
original pb_casbias (scratch root, `--codes 8`) gives one stable crossing at 0.853 V. A replay of the code 8
sweep saving pb_thr's chain (`signoff sim build/scratch/a6/pb.toml lbdbg --corner ss_cold --schematic`):
at 95.7 s (pg 0.947 V, up sweep) pb_thr jumps within one 0.1 s step to rt = 3.04 V over the 1.70 V
supply, nd = -0.95 V and r1 = -9e10 V, with no logic edge in that step. ithr's sink is then off, so the
guard never fires and pg 1.43 to 1.56 V reads as the undecided span. This is the res_xhigh_po false root
of notes/tools.md and X1; which step it strikes on moves with any change to the netlist. It is kept out
of every figure here; the row stays unjudged on this tree until the driver's fine-step reruns (Y2) or
the rails check cover the sweep. The extracted loop-break was not run.

### Decks without the transient fallback

Scratch copies of the decks with `optran 1 1 1 0 1u 0` (a deck without an optran line got that line
after `set num_threads=1`), through a scratch copy of the configuration pointing at them,
`signoff sim build/scratch/nofb/pb.toml BENCH --corner tt,ss_cold,ff_hot -j 1`, tree 115a652:

| deck | tt | ss_cold | ff_hot | figures against the fallback run |
|---|---|---|---|---|
| fvf_step, psrr, ramp_fast, ramp_slow, wake | converges | converges | converges | identical |
| leak, supply, release_high, release_low, pd_idle (no optran line) | converges | converges | converges | identical |
| brownout, detector, pd_cycle | the transient's op fails | converges | converges | tt unprinted |
| itc_temp | 2 of its ops fail | converges | 1 op fails | tt, ff_hot unprinted |
| psrr_code, ramp_code (codes 0, 8, 15) | converges | converges | converges | psrr_code equal to psrr's |
| mismatch (30 samples a corner) | 1 sample without a point | 11 samples voided (below) | converges | |

In brownout, detector and pd_cycle at tt the deck's first op converges by source stepping alone, and the
transient's own op at the same supply then fails all three steps: at tt, code 8, the point is reached
only by source stepping, as in op (tt code 8, pd low). psrr_code and ramp_code ran through the same
scratch configuration with `--at trim_code=0,8,15`. In mismatch, 12 of 90 runs gave no value: tt sample
17 has no point, and at ss_cold ngspice's arithmetic reports values out of range ("1.6e+157, 2 out of
range for ^") in 11 samples; that was not traced, and the run with the fallback was made at tt only.
fvf_step, psrr, psrr_code, ramp_code, ramp_fast, ramp_slow and wake had their `optran` lines (and the
two comment lines above them) changed to switch the fallback off; the other decks keep theirs.
pucker_bias/trim.py's deck starts its transient from a 0 V supply with `itl1=500` and has no optran
line; model.py's decks keep `optran 1 1 1 100n 200u 0`. Neither was edited or run without the fallback.

Proposed line for signoff/pending (replacing the previous round's):

    pucker_bias:spec:one_crossing_schematic  ss_cold code 8: pb_thr's res_xhigh_po lands on its false root at 95.7 s of the up sweep (rt 3.04 V over 1.70 V), an undecided span follows; the original pb_casbias misses it by chance; simulator artifact (notes/tools.md)
    pucker_bias:spec:crossing_stable_schematic  the same run
    pucker_bias:spec:ramp_slow_rdy_error  ss_cold 2.79%: trapezoidal ringing at the deck's 1 us steps while the supply ramps; 0.027% with gear, 0.97% at 100 ns steps; a deck change for the bench set

### wake_rdy_error at ff_hot with 1 ns steps: enb's last step at rdy's edge

Scratch copy of benches/wake.sp with `tran 1n 40u 0 1n`, writing the outputs, the cascode currents,
en, enb, ed, rdy and the bias nodes (`signoff sim build/scratch/a6/pb.toml wake1n --corner ff_hot`, tree
115a652): rdy_err_pct 2.94 (3.05 on 1477503), overshoot 1.52%. The worst error falls 1 ns after rdy
crosses half the supply (16.00 us), on every output at once: isrc0 2.94% low, isnk0 1.34% high, itc
1.44% high, back inside 0.1% within 10 ns. The cascode currents (XNC0, XPC0) and every bias node (pg,
vcn, vcp, vcq, ng) stay flat; ds0 dips 2.6 mV.

Cause: enb's slow fall (ten l=8 nfets into XCeb) still has 70 mV to go when rdy rises (0.29 V at 15.5 us,
0.09 V at 15.9 us). The keeper XNk (w=1 l=0.5, gate rdy) then takes enb from 71 mV to 0 in about 2 ns,
and that step reaches the pins through the gates of the pass pmos XTS0p and XTS1p (w=8), XTK0p and XTK1p
(w=4) and pb_ztc's: some 2 fC in 2 to 4 ns, sources down and sinks up, as a falling gate gives. The
deck's 20 ns steps pass over the pulse.

One cure tried (scratch, pb_wake not changed): the keeper as two nfets w=0.42 l=8 in series, to drain
enb's last 70 mV over some 30 ns. Worse: rdy_err_pct 3.56, overshoot 3.56% (isrc0 high) at ff_hot, 1 ns
steps. The long keeper's gate couples rdy's rising edge into enb (enb up from 0.087 to 0.175 V within
5 ns), the opposite kick. What a cure needs: enb's last tens of mV taken slowly with no fast edge near
enb, for example the small keeper gated by a slowed copy of rdy (rdy's own RC, as ed is made), or rdy
held until enb is within a few mV of vss (costs about 0.3 us of wake-up time; wake_rdy is 11.0 us at
ff_hot and 15.0 us at ss_cold against 20). Neither was tried in the time.
