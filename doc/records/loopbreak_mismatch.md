# Loop-break under mismatch

The loop-break driver (doc/loopbreak.md) under fixed-seed mismatch samples, outside CI. The
configuration is `benches/lb_mismatch.toml` (kind models): corners tt and ss_cold as locked, blocks 1
to 3 extracted (pb_core, pb_thr, pb_guard; the other four on their schematics), bench loopbreak at
codes 0 and 8, rows one_crossing_mismatch and crossing_stable_mismatch with `samples = 30`. `make
lb-mismatch` runs `signoff sim benches/lb_mismatch.toml loopbreak --samples 30 -j 2` (both corners).
Each sample's run folder keeps every pass's nodes (`build/signoff/lb_mismatch.sim.loopbreak/spec/loopbreak/CORNER_sample_N/`).

## Run at 0874215

| corner | command | samples run | one stable crossing at codes 0 and 8 | refused |
|---|---|---|---|---|
| tt | `make lb-mismatch` (stopped after sample 8 to give ss_cold its turn) | 8 of 30 | 8 | 0 |
| ss_cold | `signoff sim benches/lb_mismatch.toml loopbreak --corner ss_cold --samples 30 -j 2` | 30 of 30 | 28 | 2 (samples 5 and 10) |

Samples 9 to 30 at tt were not run. The sign-off command's own verdict on the ss_cold run is "13 of
30 runs gave no value": the 2 refusals, and 11 samples that the driver accepted but whose information
lines echoed ngspice's own message for a stop it had refined (the command reads that message in a
bench's output as a failed run). The driver now words a stop in its own terms (the commit after
0874215); the run was not repeated with it. At tt, samples 3, 5, 6 and 7 carry the same echo. The tree at 0874215 has pb_wake's ordered release and the
detector's reference cure (1b88aef). Each sample's figures, pg at the crossing and isrc0 there, and
where the sweep met the false root of res_xhigh_po or an ngspice stop in a coarse step (code/pass: rt
and pg, or the stop's time); each of those steps was refined and the accepted pass is on the rails
with a clean log.

### tt

| sample | code 0: pg (V) | isrc0 (uA) | passes | code 8: pg (V) | isrc0 (uA) | passes | root or stop met and refined |
|---|---|---|---|---|---|---|---|
| 1 | 1.11222 | 8.2729 | 2 | 1.08695 | 10.1307 | 2 | none |
| 2 | 1.11536 | 8.0475 | 3 | 1.09092 | 9.8122 | 2 | 0/p1: rt -412.6 V at pg 1.7655 V |
| 3 | 1.11470 | 8.1108 | 3 | 1.08975 | 9.9210 | 3 | 0/p2: rt -296.5 V at pg 1.7549 V; 0/p2: stop at 231.501 s; 8/p1: rt -402.7 V at pg 1.2174 V |
| 4 | 1.11356 | 8.1879 | 2 | 1.08911 | 9.9709 | 3 | 8/p2: rt 3.038 V at pg 1.7649 V |
| 5 | 1.11595 | 7.9696 | 3 | 1.09090 | 9.7689 | 2 | 0/p1: rt -369.2 V at pg 1.7663 V; 0/p1: stop at 254.704 s |
| 6 | 1.11259 | 8.2603 | 2 | 1.08763 | 10.0916 | 2 | 0/p1: rt 3.08 V at pg 1.0708 V; 0/p1: stop at 322.31 s |
| 7 | 1.10995 | 8.3872 | 3 | 1.08458 | 10.2694 | 2 | 0/p1: rt 3.087 V at pg 1.7610 V; 0/p1: stop at 233.646 s; 8/p1: rt -376.6 V at pg 1.2198 V |
| 8 | 1.11612 | 8.0079 | 3 | 1.09153 | 9.7763 | 2 | 0/p1: rt -223.6 V at pg 1.2192 V |

### ss_cold

| sample | code 0: pg (V) | isrc0 (uA) | passes | code 8: pg (V) | isrc0 (uA) | passes | root or stop met and refined |
|---|---|---|---|---|---|---|---|
| 1 | 0.86930 | 6.0613 | 2 | 0.85105 | 7.4217 | 2 | 8/p1: rt -342.4 V at pg 0.8354 V |
| 2 | 0.87242 | 5.8246 | 2 | 0.85478 | 7.1061 | 2 | 0/p1: rt 2.81 V at pg 0.8363 V |
| 3 | 0.87163 | 5.9068 | 2 | 0.85361 | 7.2266 | 3 | 8/p1: rt 3.153 V at pg 0.8317 V; 8/p2: rt 3.118 V at pg 1.0473 V |
| 4 | 0.87063 | 5.9732 | 3 | 0.85297 | 7.2745 | 2 | 0/p1: rt -536.4 V at pg 0.9400 V; 0/p1: stop at 235.89 s |
| 5 | refused |  |  | no figure |  | 3 | code 0 refused: lb_code00_sweep_p1.log line 17 shows a stop at its timepoint limit: 19: condition met: stop  after 18555; code 8 accepted after 3 passes, no figure printed (the other code refused) |
| 6 | 0.86950 | 6.0621 | 2 | 0.85147 | 7.4038 | 4 | 8/p1: rt -476.6 V at pg 0.8403 V; 8/p2: rt -495.1 V at pg 1.0440 V; 8/p1: stop at 106.268 s |
| 7 | 0.86685 | 6.1877 | 3 | 0.84853 | 7.5727 | 2 | 0/p1: rt -480.4 V at pg 0.9399 V |
| 8 | 0.87329 | 5.7855 | 2 | 0.85554 | 7.0675 | 2 | none |
| 9 | 0.86959 | 6.0076 | 2 | 0.85139 | 7.3574 | 2 | none |
| 10 | no figure |  | 2 | refused |  |  | code 0 accepted after 2 passes, no figure printed (the other code refused); code 8 refused: pb_thr off the rails inside a refined span: xdut.xthr.rt at 3.092 V, above v(vdd) + 0.2 V at 85.0001 s, pg 0.8440 V |
| 11 | 0.86904 | 6.0822 | 2 | 0.85092 | 7.4344 | 2 | none |
| 12 | 0.87327 | 5.7315 | 2 | 0.85492 | 7.0524 | 2 | none |
| 13 | 0.87166 | 5.9064 | 2 | 0.85346 | 7.2428 | 2 | 0/p1: rt 3.119 V at pg 0.8548 V; 8/p1: rt 3.085 V at pg 0.9500 V; 8/p1: stop at 312.408 s |
| 14 | 0.87373 | 5.7637 | 3 | 0.85551 | 7.0803 | 3 | 0/p1: rt 3.019 V at pg 0.9547 V; 0/p1: stop at 235.844 s; 8/p1: rt 3.111 V at pg 0.9544 V; 8/p1: stop at 104.875 s |
| 15 | 0.86837 | 6.1590 | 2 | 0.85007 | 7.5381 | 2 | none |
| 16 | 0.87061 | 5.9693 | 3 | 0.85228 | 7.3216 | 2 | 0/p1: rt 3.131 V at pg 0.9406 V; 0/p1: stop at 107.055 s |
| 17 | 0.86532 | 6.3544 | 2 | 0.84726 | 7.7422 | 3 | 8/p1: rt 2.999 V at pg 1.0387 V; 8/p1: stop at 105.021 s |
| 18 | 0.86944 | 6.0304 | 3 | 0.85189 | 7.3334 | 2 | 0/p1: rt -491.4 V at pg 0.9338 V; 0/p2: rt -492.8 V at pg 0.9345 V; 8/p1: rt 3.19 V at pg 0.9340 V; 8/p1: stop at 314.641 s |
| 19 | 0.87162 | 5.8847 | 2 | 0.85378 | 7.1879 | 2 | none |
| 20 | 0.87055 | 5.9487 | 3 | 0.85224 | 7.2989 | 2 | 0/p1: rt -467.3 V at pg 0.9631 V; 8/p1: rt -453.5 V at pg 0.8403 V |
| 21 | 0.87090 | 5.9296 | 2 | 0.85279 | 7.2634 | 2 | 8/p1: rt 3.11 V at pg 0.8307 V |
| 22 | 0.87226 | 5.8677 | 2 | 0.85428 | 7.1802 | 2 | 8/p1: rt -434.3 V at pg 0.9434 V |
| 23 | 0.87039 | 5.9672 | 3 | 0.85209 | 7.3187 | 2 | 0/p1: rt -357 V at pg 0.9563 V; 0/p2: rt -490.6 V at pg 0.8452 V; 0/p1: stop at 105.642 s |
| 24 | 0.86984 | 5.9527 | 2 | 0.85198 | 7.2682 | 3 | 0/p1: rt 3.007 V at pg 0.8507 V; 0/p1: stop at 307.664 s; 8/p1: rt -464 V at pg 0.8354 V; 8/p2: rt -407.2 V at pg 1.0410 V; 8/p2: stop at 104.2 s |
| 25 | 0.86985 | 6.0273 | 3 | 0.85172 | 7.3748 | 2 | 0/p1: rt 3.088 V at pg 0.9512 V; 0/p1: stop at 255.961 s |
| 26 | 0.86517 | 6.3142 | 3 | 0.84699 | 7.7051 | 3 | 0/p1: rt 3.033 V at pg 0.9512 V; 8/p1: rt -493.2 V at pg 0.9514 V |
| 27 | 0.86749 | 6.1706 | 2 | 0.84929 | 7.5440 | 2 | none |
| 28 | 0.86798 | 6.1516 | 2 | 0.84980 | 7.5217 | 2 | none |
| 29 | 0.86851 | 6.1218 | 3 | 0.85043 | 7.4787 | 4 | 0/p1: rt -347.6 V at pg 0.9515 V; 0/p1: stop at 236.139 s; 8/p1: rt 3.136 V at pg 1.0381 V; 8/p2: rt -530 V at pg 1.0370 V; 8/p1: stop at 257.672 s; 8/p2: stop at 104.201 s |
| 30 | 0.86868 | 6.0840 | 2 | 0.85041 | 7.4512 | 2 | 8/p1: rt -465.6 V at pg 0.8377 V |

## Causes

The roots met sit in two kinds of coarse step: where pb_wake switches (pg near
1.07, 1.22 and 1.27 V at tt; near 0.84, 0.95 and 1.05 V at ss_cold), and quiet steps shortly after
the turn at vdd (pg 1.755 to 1.766 V at tt), where no saved node moves and ngspice's rejected 0.1 s
step and its cut-back land on the root (doc/notes-driver.md). Both are the simulator's; the rails
check names them, and the fine rerun from the last good point cures each, but for two samples at
ss_cold, both refused by the simulator and not by the circuit:

| sample | code | refusal | traced cause |
|---|---|---|---|
| 5 | 0 | pass 1 stopped at its timepoint limit (18555) | pb_thr on the root from the coarse step at pg 0.9526 V up (alive's event; rt 3.151 V, r1 -2115 V at 96.259 s); ngspice crawled on it for 16055 points until the count ran out. The driver refines a stop by time step, not one by count |
| 10 | 8 | the root inside a refined span | in the span of the detector's event at pg 0.844 V up, while the timer ran, a 5 ns step at 85.0000996 s, as en was about to rise, landed on the root (rt 3.092 V, ithr's diode 1.61 V); steps of at most 1 us did not keep the solver off it |

The cures (a stop by count after a trip refined like the trip; a trip inside a fine span rerun at a
finer clock) are in doc/notes-driver.md, not made.

## Earlier start at 407d6a6

`make lb-mismatch`, stopped after 5 samples at tt: samples 3 and 5 refused at code 0 with ngspice's
"Timestep too small" (231.501 s, 254.704 s), each some 50 s after pb_thr had landed on the root at a
quiet coarse step near pg 1.76 V on the way down (rt -296.5 V and -369.2 V). The driver now refines the
stopped step like a trip (0874215); the same samples then give one stable crossing each (code 0:
1.11470 V, 8.1108 uA; 1.11595 V, 7.9696 uA), as in the table above.
