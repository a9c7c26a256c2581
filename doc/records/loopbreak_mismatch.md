# Loop-break under mismatch

The loop-break driver (doc/loopbreak.md) under fixed-seed mismatch samples, outside CI. The
configuration is `benches/lb_mismatch.toml` (kind models): corners tt and ss_cold as locked, blocks 1
to 3 extracted (pb_core, pb_thr, pb_guard; the other four on their schematics), bench loopbreak at
codes 0 and 8, rows one_crossing_mismatch and crossing_stable_mismatch with `samples = 30`.

## Run at 5baa2a1

`make lb-mismatch LB_JOBS=3`, that is `signoff sim benches/lb_mismatch.toml loopbreak --samples 30 -j 3`
at both corners, on commit 5baa2a1 (the restored cures, pb_casbias without a loop of its own, the enb
keeper on a slowed rdy, the driver with its rails check, refined spans, the 0.25 us clock for a span
that trips and the refined stop by count). The sign-off command's verdict on the run: one_crossing_mismatch and
crossing_stable_mismatch met, 60 values from 1 to 1.

| corner | samples run | one stable crossing at codes 0 and 8 | refused |
|---|---|---|---|
| tt | 30 | 30 | 0 |
| ss_cold | 30 | 30 | 0 |

No sample was refused, so no refusal has a cause to name. Each row below is read from the sample's
command.log (`build/signoff/lb_mismatch.sim.loopbreak/spec/loopbreak/CORNER_sample_N/`, not kept): pg at
the crossing, isrc0 there, the passes the code took, and each place where a coarse step met the false
root of res_xhigh_po (the first node off the rails, its value and pg) or where ngspice stopped a pass
(step: its time step at the floor; count: its timepoint limit). Every such step was refined, and the
accepted pass is on the rails with a clean log. The roots sit where pb_wake switches (pg near 0.84,
0.95, 1.05 and 1.22 V) and at quiet steps soon after the turn at vdd (pg near 1.76 V), where ngspice's
rejected 0.1 s step and its cut-back land on the root (doc/design-notes.md, "The loop-break driver off
res_xhigh_po's false root"); both are the simulator's, and no figure comes from them.

### tt

30 of 30 samples: one stable crossing at codes 0 and 8.

| sample | code 0: pg (V) | isrc0 (uA) | passes | code 8: pg (V) | isrc0 (uA) | passes | root or stop met in a coarse step and refined (code/pass: node, value, pg) |
|---|---|---|---|---|---|---|---|
| 1 | 1.11222 | 8.2627 | 2 | 1.08695 | 10.1197 | 2 | none |
| 2 | 1.11536 | 8.0015 | 2 | 1.09092 | 9.7594 | 2 | 8/p1: rt 3.213 V at pg 1.0464 V |
| 3 | 1.11470 | 8.0938 | 2 | 1.08975 | 9.9024 | 2 | none |
| 4 | 1.11356 | 8.2130 | 2 | 1.08911 | 9.9995 | 2 | 8/p1: rt 3.214 V at pg 1.0437 V |
| 5 | 1.11595 | 8.0504 | 2 | 1.09090 | 9.8612 | 2 | none |
| 6 | 1.11259 | 8.2764 | 2 | 1.08762 | 10.1116 | 3 | 8/p1: rt -306 V at pg 1.7632 V; 8/p1: step stop |
| 7 | 1.10995 | 8.3847 | 3 | 1.08458 | 10.2665 | 2 | 0/p2: rt 3.212 V at pg 1.7642 V |
| 8 | 1.11612 | 7.9811 | 2 | 1.09153 | 9.7459 | 4 | 8/p1: rt 3.213 V at pg 1.3843 V; 8/p2: rt 3.027 V at pg 1.7584 V; 8/p2: step stop |
| 9 | 1.11240 | 8.2267 | 2 | 1.08723 | 10.0722 | 2 | none |
| 10 | 1.11190 | 8.2914 | 2 | 1.08709 | 10.1170 | 2 | none |
| 11 | 1.11171 | 8.3009 | 2 | 1.08662 | 10.1488 | 2 | none |
| 12 | 1.11598 | 8.0364 | 2 | 1.09057 | 9.8730 | 2 | none |
| 13 | 1.11462 | 8.0501 | 3 | 1.08938 | 9.8756 | 3 | 0/p2: rt -344.4 V at pg 1.4009 V; 0/p2: step stop; 8/p2: rt 3.071 V at pg 1.3877 V; 8/p2: step stop |
| 14 | 1.11618 | 7.9824 | 2 | 1.09097 | 9.7955 | 2 | 8/p1: rt 3.216 V at pg 1.0497 V |
| 15 | 1.11117 | 8.3433 | 2 | 1.08583 | 10.2175 | 2 | none |
| 16 | 1.11345 | 8.1709 | 2 | 1.08810 | 10.0208 | 3 | 8/p1: rt -408.8 V at pg 1.7631 V |
| 17 | 1.10835 | 8.5503 | 3 | 1.08335 | 10.4261 | 2 | 0/p1: rt -336.6 V at pg 1.3889 V; 0/p1: step stop |
| 18 | 1.11242 | 8.2277 | 2 | 1.08814 | 10.0037 | 2 | none |
| 19 | 1.11452 | 8.0704 | 2 | 1.08982 | 9.8563 | 3 | 8/p2: rt 3.209 V at pg 1.7675 V |
| 20 | 1.11339 | 8.1722 | 2 | 1.08803 | 10.0240 | 2 | none |
| 21 | 1.11388 | 8.1136 | 2 | 1.08882 | 9.9357 | 2 | 8/p1: rt 3.107 V at pg 1.0435 V |
| 22 | 1.11534 | 8.0391 | 2 | 1.09043 | 9.8378 | 2 | none |
| 23 | 1.11321 | 8.1626 | 2 | 1.08788 | 10.0114 | 2 | 8/p1: rt 3.422 V at pg 1.0410 V |
| 24 | 1.11290 | 8.2243 | 2 | 1.08816 | 10.0366 | 2 | none |
| 25 | 1.11314 | 8.1951 | 2 | 1.08801 | 10.0320 | 2 | none |
| 26 | 1.10821 | 8.5244 | 2 | 1.08305 | 10.4090 | 2 | none |
| 27 | 1.11070 | 8.3963 | 2 | 1.08549 | 10.2684 | 2 | none |
| 28 | 1.11100 | 8.3604 | 2 | 1.08582 | 10.2251 | 3 | 8/p1: rt 3.112 V at pg 1.7651 V; 8/p1: step stop |
| 29 | 1.11142 | 8.3107 | 3 | 1.08641 | 10.1548 | 2 | 0/p1: rt 3.205 V at pg 1.3869 V |
| 30 | 1.11138 | 8.3196 | 2 | 1.08611 | 10.1859 | 2 | none |

### ss_cold

30 of 30 samples: one stable crossing at codes 0 and 8.

| sample | code 0: pg (V) | isrc0 (uA) | passes | code 8: pg (V) | isrc0 (uA) | passes | root or stop met in a coarse step and refined (code/pass: node, value, pg) |
|---|---|---|---|---|---|---|---|
| 1 | 0.86930 | 6.0496 | 3 | 0.85105 | 7.4089 | 3 | 0/p1: rt -507.3 V at pg 0.9406 V; 8/p1: rt 3.065 V at pg 1.0469 V; 8/p1: step stop |
| 2 | 0.87241 | 5.7819 | 2 | 0.85478 | 7.0562 | 2 | none |
| 3 | 0.87163 | 5.8868 | 2 | 0.85361 | 7.2047 | 3 | 8/p2: rt -448.8 V at pg 0.8352 V |
| 4 | 0.87063 | 5.9978 | 3 | 0.85297 | 7.3031 | 2 | 0/p1: rt -491.2 V at pg 0.9396 V; 8/p1: rt -335.4 V at pg 0.8321 V |
| 5 | 0.87311 | 5.8261 | 2 | 0.85503 | 7.1409 | 2 | none |
| 6 | 0.86949 | 6.0733 | 2 | 0.85147 | 7.4185 | 2 | 0/p1: rt -489.4 V at pg 0.8480 V; 8/p1: rt -485.5 V at pg 0.8320 V |
| 7 | 0.86685 | 6.1860 | 3 | 0.84852 | 7.5705 | 2 | 0/p1: rt -481.9 V at pg 0.9402 V |
| 8 | 0.87329 | 5.7593 | 2 | 0.85554 | 7.0375 | 2 | none |
| 9 | 0.86959 | 6.0032 | 2 | 0.85138 | 7.3527 | 2 | none |
| 10 | 0.86932 | 6.0512 | 2 | 0.85140 | 7.3858 | 2 | none |
| 11 | 0.86904 | 6.0696 | 3 | 0.85091 | 6.7567 | 2 | 0/p1: rt -328.7 V at pg 1.0622 V; 0/p1: step stop |
| 12 | 0.87326 | 5.8029 | 3 | 0.85492 | 7.1349 | 2 | 0/p1: rt 3.038 V at pg 0.8495 V; 0/p2: rt -453.8 V at pg 1.0466 V; 0/p2: step stop |
| 13 | 0.87166 | 5.8355 | 3 | 0.85346 | 7.1606 | 3 | 0/p1: rt -495.5 V at pg 1.0595 V; 8/p2: rt 3.16 V at pg 0.9490 V; 8/p2: step stop |
| 14 | 0.87373 | 5.7346 | 3 | 0.85551 | 7.0462 | 2 | 0/p1: rt -444.4 V at pg 1.0542 V |
| 15 | 0.86837 | 6.1231 | 2 | 0.85006 | 7.4970 | 2 | 0/p1: rt -502.1 V at pg 0.8500 V |
| 16 | 0.87061 | 5.9534 | 2 | 0.85228 | 7.3036 | 2 | none |
| 17 | 0.86532 | 6.3495 | 2 | 0.84726 | 7.7359 | 2 | none |
| 18 | 0.86944 | 6.0161 | 3 | 0.85189 | 7.3161 | 2 | 0/p1: rt -426.6 V at pg 1.0526 V; 0/p1: step stop |
| 19 | 0.87162 | 5.8547 | 2 | 0.85377 | 7.1531 | 3 | 8/p1: rt -800.4 V at pg 0.9273 V; 8/p1: step stop |
| 20 | 0.87054 | 5.9524 | 2 | 0.85223 | 7.3022 | 2 | none |
| 21 | 0.87089 | 5.8976 | 2 | 0.85279 | 7.2256 | 2 | none |
| 22 | 0.87226 | 5.8306 | 2 | 0.85428 | 7.1381 | 2 | none |
| 23 | 0.87038 | 5.9404 | 2 | 0.85209 | 7.2881 | 3 | 8/p1: rt -490 V at pg 0.9567 V |
| 24 | 0.86984 | 6.0139 | 2 | 0.85198 | 7.3392 | 2 | none |
| 25 | 0.86985 | 6.0049 | 2 | 0.85172 | 7.3490 | 2 | 0/p1: rt 3.108 V at pg 0.9520 V |
| 26 | 0.86517 | 6.3240 | 3 | 0.84699 | 7.7161 | 2 | 0/p1: rt 3.058 V at pg 0.9513 V |
| 27 | 0.86749 | 6.2019 | 2 | 0.84929 | 7.5805 | 2 | 0/p1: rt -418.1 V at pg 0.8488 V |
| 28 | 0.86798 | 6.1508 | 4 | 0.84980 | 7.5210 | 2 | 0/p1: rt 2.972 V at pg 1.0451 V; 0/p1: step stop; 0/p3: rt 2.71 V at pg 0.8496 V |
| 29 | 0.86850 | 6.0943 | 2 | 0.85043 | 7.4471 | 3 | 8/p1: rt 2.948 V at pg 0.9514 V |
| 30 | 0.86868 | 6.0873 | 3 | 0.85041 | 7.4551 | 2 | 0/p1: rt 2.871 V at pg 0.9357 V; 0/p2: rt 3.11 V at pg 0.9368 V |

## Earlier runs

At 0874215 (before the 0.25 us clock and the refined stop by count): tt samples 1 to 8 one stable
crossing each; ss_cold 28 of 30, sample 5 refused at code 0 (a stop by count after the root at
alive's step, pg 0.9526 V) and sample 10 at code 8 (the root inside a refined span at en's edge, pg
0.844 V). Those two cures followed; rerun alone with their own header and netlist, both samples gave one
stable crossing. At 407d6a6, tt samples 3 and 5 were refused on ngspice's time-step stops after the root
at a quiet step; the stop has been refined since 0874215.
