### The rails check on pb_thr (design review X1)

res_xhigh_po's body resistance, r0*(1.1228 - 0.1228*sqrt(1 + (1.304*Efac*|V|)^2)), is zero near 550 V
across a w=0.35 l=56.2 unit and negative beyond. ngspice lands on that root when many nodes move within
one step, and a bench on it prints figures of a circuit that does not exist. benches/rails.ctl is
included after every op and every tran of each deck that holds pb_thr, before the deck prints a figure:

| check | where | limit |
|---|---|---|
| rails | rt, r1 to r7, nd of pb_thr and its ithr node, every saved point | -rails_margin_v to v(vdd) + rails_margin_v |
| band | nd | nd_min_v to nd_max_v |
| band | the guard's ithr diode, v(vdd) - v(ithr) | ithr_dio_min_v to ithr_dio_max_v |

The band is read only where the threshold branch is on and settled: at an op with pd low, and at the
instants each deck names (`set band_at`), where pd is low and the supply has been at its value for some
microseconds. Power-down cuts the branch, so pd_idle names none. On a trip the check prints the node,
its first value outside and its time, the farthest value, and `quit 1`; a node or instant that cannot be
read (a failed op leaves no vectors) counts as a trip. signoff then prints `BENCH CORNER: ngspice: exit
code 1` and the row `not measured: 1 of 1 runs gave no value`; no figure of that run is printed, since
each deck runs the check before its first `print` or `meas`.

| deck | pb_thr | ithr | band instants |
|---|---|---|---|
| wake | xdut.xthr | xdut.ithr | op; 40 us |
| ramp_fast, ramp_code | xdut.xthr | xdut.ithr | op; 101 us |
| ramp_slow | xdut.xthr | xdut.ithr | op; 1.1 ms |
| brownout | xdut.xthr | xdut.ithr | op; 4.9, 49, 100 us |
| pd_cycle | xdut.xthr | xdut.ithr | op; 4.9, 249, 314, 360 us |
| detector | xdut.xthr | xdut.ithr | op; 4.9, 250 us |
| release_high, release_low | xdut.xthr | xdut.ithr | 49, 155 us |
| supply | xdut.xthr | xdut.ithr | 61 us |
| pd_idle | xdut.xthr | xdut.ithr | none (pd high) |
| psrr, psrr_code, mismatch | xdut.xthr | xdut.ithr | each op |
| itc_temp | xdut.xthr | xdut.ithr | each op (13 temperatures) |
| leak | xthr | ithr | 61 us |
| fvf_step | xthr | ithr | both ops; 12 us of both runs |
| thr_ithr (signoff/pb_thr.toml) | xdut | ithr (the bench's diode) | 20 us |

core_alone, core_branch and guard_decide hold no pb_thr. op.sp and op_pd.sp hold pb_top but are not
changed here (see Open).

#### Failure: a dead supply holds the chain above it

Cause: pd_cycle turns the supply off for 10 us (1 us edges) with pd high. The chain keeps its charge:
rt to nd sit at 0.245 V (tt) and 0.336 V (ss_cold) while the pin's vdd is 0.02 to 0.09 V, since nd's
diode is deep in weak inversion and the only other path is rt's drain junction, forward biased by
0.3 V at -40 C. That is physical, and with rails_margin_v = 0.2 the check voided pd_cycle at tt and
ss_cold. Fix: rails_margin_v = 0.5, 0.16 V above the worst healthy case. The root's signatures seen so
far are far beyond it (rt 1.34 V over a 1.70 V supply, -494 V, 4e10 V); nd at 2.25 V over 1.70 V (0.55 V)
would be caught by both the rails and the band.

#### Figures

Healthy: every deck in the table at tt, ss_cold and ff_hot passes. Command: `signoff sim
signoff/pucker_bias.toml ramp_slow brownout pd_cycle ramp_fast wake itc_temp psrr detector release_high
release_low fvf_step supply leak pd_idle mismatch --corner tt,ss_cold,ff_hot -j 2` (pb_core, pb_thr,
pb_guard extracted, the other four blocks on their schematics), and `signoff sim signoff/pb_thr.toml
thr_ithr --corner tt,ss_cold,ff_hot -j 2` (extracted). Band values read by the check:

| corner | nd at the op (V) | ithr diode at the op (V) | nd, all readings (V) | ithr diode, all readings (V) |
|---|---|---|---|---|
| tt | 0.412 | 0.516 | 0.348 to 0.462 | 0.353 to 0.632 |
| ss_cold | 0.473 | 0.700 | 0.356 to 0.474 | 0.417 to 0.703 |
| ff_hot | 0.342 | 0.297 | 0.341 to 0.454 | 0.292 to 0.570 |
| band | | | 0.15 to 0.8 | 0.15 to 0.9 |

"All readings" spans itc_temp's 13 temperatures and the 30 mismatch samples. Least margins: the diode
0.14 V over its floor at ff_hot, 0.20 V under its ceiling at ss_cold; nd 0.19 V and 0.33 V.

Mismatch at ss_cold (30 samples, no row there): 7 samples print `Error: ... out of range for ^` in
res_xhigh_po's body source during the op's source stepping, and signoff voids them; in sample 20 the op
left no vectors and the check said `rails: 0 of 11 nodes and instants could be read`. The same 7
samples fail on the tree before this change.

Trip, provoked (scratch deck, not kept): pb_top with pg held at 0 V, the supply ramped over 0.5 s in
0.1 s steps as the loop-break sweep's opening ramp (gear, gmin and abstol 1e-15, uic), at ss_cold:

    rails: xdut.xthr.rt leaves the rails at 0.121264 s at -881.873 V (vdd 0.410989 V), farthest -1037.83 V at 0.125134 s
    rails: xdut.xthr.r1 leaves the rails at 0.121264 s at 1.27899E+06 V (vdd 0.410989 V), farthest 6.7021E+11 V at 1 s
    ... r2 to r7 alike ...
    rails: xdut.xthr.nd leaves the rails at 0.121264 s at -0.967682 V (vdd 0.410989 V), farthest -0.967701 V at 0.121268 s
    rails: at 1 s nd at -0.967685 V, ithr diode at 0.101323 V
    rails: nd or the ithr diode outside its band (0.15 to 0.8 V, 0.15 to 0.9 V)
    rails: no figure from this run

signoff printed `steps ss_cold: ngspice: exit code 1` and `row steps_fig, not measured: 1 of 3 runs
gave no value`. The same deck at 10 ms steps, and at tt and ff_hot in 0.1 s steps, stays on the
physical root and passes. A scratch copy of release_low with nd_max_v = 0.3 gave `tight ss_cold:
ngspice: exit code 1` and no figure.

### The overshoot at bounded steps (design review X4)

The peak of a hand-over (the outputs released from their dumps to the pins) read differently with the
transient's time points. Each bench that prints an overshoot (wake, ramp_fast, ramp_slow, brownout,
ramp_code) now runs its transient twice:

1. the deck's transient as before; benches/handover.ctl finds each rise of en after tho and the rise of
   rdy that follows, and sets windows: from 50 ns before en's rise to 100 ns after rdy's, or 3 us after
   en's rise when rdy comes later, a later rise of rdy getting a window of its own;
2. the same transient with an isolated source, vbp, given a PWL point every 1.5 ns over each window
   (`alter @vbp[pwl] = vector`). ngspice lands on each point and cuts its step after it, so the steps
   there are about 0.8 ns.

ready.ctl then checks, on the second run, that the largest step inside each window is at most 1 ns
and that every rise of en and rdy after tho lies inside a window, or prints no overshoot figure. Every
figure of these decks comes from the second run. Beside overshoot_pct it prints the charge onto each
pin above its reference inside the windows, the integral of max(i - iref, 0), in fC: q_isnk0_fc,
q_isnk1_fc, q_isrc0_fc, q_isrc1_fc, q_itc_fc, and the worst, overshoot_fc. Breakpoints every 1 ns
give steps of about 0.53 ns at the same number of points a breakpoint, so 1.5 ns costs a third less.
A vector of 24000 values was taken by `alter` in a test deck; the longest here is about 7700 (ramp_slow at ss_cold).

The overshoot is now counted from tho, the start of the hand-overs: ramp_slow from 0.5 ms (it was
1 ms, after every hand-over of the 1 ms ramp, so it never saw one), brownout from the start (it was
62 us, after the second dip).

#### Failures and fixes

- First cut: the windows were counted from the values in memory and the breakpoints from their printed
  form, so the PWL's last point fell back to 0 s (`vbp has non-increasing PWL time points`). Fix: both
  counted from the printed values.
- A window from en's rise to rdy's rise is 348 us long on ramp_slow at ss_cold (en at 0.624 ms, rdy at
  0.969 ms), 230000 points. Fix: 3 us after en's rise when rdy comes later, rdy's rise its own window.

#### Figures

Command: `signoff sim signoff/pucker_bias.toml ... --corner tt,ss_cold,ff_hot -j 2` as above (pb_core,
pb_thr, pb_guard extracted). Largest step inside the windows 0.771 to 0.798 ns in every run.
A scratch copy of wake with the breakpoints taken away again before its second run printed `hand-over
windows (s): 1.6002E-05 1.8044E-05; largest step inside them 20 ns` and `no overshoot figure: a step
inside a hand-over window is longer than 1 ns` at tt; signoff read its row as not measured.

| bench | corner | overshoot_pct | before (%) | overshoot_fc | isnk0, isnk1 (fC) | isrc0, isrc1 (fC) | itc (fC) |
|---|---|---|---|---|---|---|---|
| wake | tt | 0.332 | 0.522 | 15.6 | 15.6 | 0.95 | 4.75 |
| wake | ss_cold | 0.348 | 0.469 | 12.4 | 12.4 | 2.08 | 2.55 |
| wake | ff_hot | 1.557 | 0.574 | 34.4 | 34.4 | 4.04 | 14.6 |
| ramp_fast | tt | 0.333 | 0.334 | 15.7 | 15.7 | 1.01 | 4.77 |
| ramp_fast | ss_cold | 0.348 | 0.363 | 12.4 | 12.4 | 2.04 | 2.51 |
| ramp_fast | ff_hot | 1.541 | 0.558 | 34.5 | 34.5 | 3.88 | 14.8 |
| ramp_slow | tt | 0.194 | 0.006 | 5.91 | 5.91 | 0.02 | 0.13 |
| ramp_slow | ss_cold | 0.298 | 0.030 | 10.5 | 10.5 | 1.36 | 1.00 |
| ramp_slow | ff_hot | 1.192 | 0.004 | 2.50 | 2.50 | 0 | 1.57 |
| brownout | tt | 0.641 | 1.542 | 19.3 | 19.3 | 0.64 | 5.12 |
| brownout | ss_cold | 0.653 | 1.906 | 24.0 | 24.0 | 4.19 | 4.72 |
| brownout | ff_hot | 1.515 | 1.203 | 22.8 | 22.8 | 1.64 | 10.4 |

"Before" is the same bench on the tree before this change (20 ns steps in wake and ramp_fast, 1 us in
ramp_slow, counted after 1 ms, 100 ns in brownout, counted after 62 us). The rows wake_overshoot,
ramp_fast_overshoot and ramp_slow_overshoot (2%) are met at the three corners.

ramp_code (benches/crossings.toml, outside CI; run here through a scratch configuration of the three
locked corners, `--at trim_code=0,15`):

| corner | code | overshoot_pct | overshoot_fc | isrc0, isrc1 (fC) | itc (fC) | rdy_err_pct |
|---|---|---|---|---|---|---|
| tt | 0 | 0.439 | 18.5 | 1.58 | 5.93 | 1.11 |
| tt | 15 | 0.259 | 13.5 | 0.76 | 3.85 | 0.72 |
| ss_cold | 0 | 0.431 | 12.9 | 2.88 | 2.87 | 0.29 |
| ss_cold | 15 | 0.277 | 12.0 | 0.46 | 1.86 | 0.21 |
| ff_hot | 0 | 2.001 | 44.3 | 6.72 | 19.2 | 3.74 |
| ff_hot | 15 | 1.186 | 25.3 | 1.95 | 10.8 | 2.45 |

The worst charge is on the sinks in every run (overshoot_fc equals q_isnk0_fc and q_isnk1_fc). ramp_code
has no overshoot row; at ff_hot, code 0, it reads 2.0006%.

In wake and ramp_fast at ff_hot the peak is not the hand-over but rdy's rising edge, 100 ns before
the window's end: in wake (rdy at 15.8146 us) isnk0 and itc step up 1.4 and 1.6% and isrc0 down 3.06% for about 3 ns
(below -2% from 15.8152 to 15.8179 us, read from wake.dat of the second run); ramp_fast's peak, 1.40%
on isnk0, lies 6 ns after its rdy. With 20 ns steps that edge fell between points. The rows
that read any error while rdy is high now miss at ff_hot: wake_rdy_error 3.06% (0.99% before),
ramp_fast_rdy_error 3.04% (1.01%), brownout_rdy_error 3.14% (1.17%); tt and ss_cold stay under 1.01%.
The step moves with rdy's edge and is resolved by four points or more; its path into the outputs is
not traced here (the circuit is outside this work).

After en's rise the pins first carry current the wrong way: in wake at ff_hot isnk0 and itc reach -2.2
times their reference and isrc0 -1.5 times, for about 0.4 us (14.004 to 14.39 us for isnk0). Neither
figure counts it: both read the excess above the reference.

Run time at ss_cold, one `signoff sim` a bench, two at once on a shared machine:

| bench | before (s) | after (s) |
|---|---|---|
| wake | 22.0 | 53.1 |
| ramp_fast | 36.5 | 71.9 |
| ramp_slow | 20.9 | 80.5 |
| brownout | 33.9 | 86.7 |
| pd_cycle | 50.6 | 41.3 |
| itc_temp | 55.6 | 60.2 |
| psrr | 53.8 | 61.9 |
| detector | 31.0 | 30.7 |
| release_high | 13.9 | 14.7 |
| release_low | 14.6 | 19.2 |
| supply | 9.4 | 8.9 |
| pd_idle | 8.0 | 9.9 |
| fvf_step | 75.4 | 84.2 |
| leak | 9.3 | 10.6 |
| mismatch (30 samples) | 56.6 | 96.7 |

The four overshoot benches add about 180 s at ss_cold. The rails check is a few vector operations a
run; the other decks differ by -9 to +40 s, which the shared machine's load does not let this
comparison resolve. All fifteen at three corners took 15.6 min on two cores
(30.5 min of CPU).

### Open

- op.sp and op_pd.sp hold pb_top and take their figure from an .op that may come from gmin or source
  stepping, but are not changed here; they need the rails check after their op (with `set band_at =
  ( 0 )` in op.sp, `( -1 )` in op_pd.sp). Proposed line: `pucker_bias:rails:op  op.sp and op_pd.sp do
  not include benches/rails.ctl yet`.
- psrr at the crossing tt_reslow (signoff/pucker_bias_crossings.toml, run in CI) prints `Error:
  4.01343e+202, 2 out of range for ^` from res_xhigh_po's body source during the op's stepping and gets
  no value for rejection_dc; the final op is on the physical root (the rails check passes) and the tree
  before this change gives the same error. Proposed line: `pucker_bias_crossings:spec:rejection_dc  no
  value at tt_reslow either: res_xhigh_po's body overflows during the op's source stepping`.
- rdy's edge at ff_hot, above. Proposed pending lines:
  `pucker_bias:spec:wake_rdy_error  at steps of at most 1 ns rdy's rising edge moves isrc0 3.06% for about 3 ns at ff_hot`,
  `pucker_bias:spec:ramp_fast_rdy_error  the same edge after a 1 us ramp: 3.04% at ff_hot`;
  brownout_rdy_error is pending already (its reason should add 3.14% at ff_hot from the same edge).
