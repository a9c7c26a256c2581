### Operating point at tt, code 8, pd low: what stops gmin stepping (design review X3, V1)

Tree dfdb5bb, blocks 1 to 3 extracted, blocks 4 to 7 schematic. Every run below is a scratch replay of
benches/op.sp at tt, code 8, pd low (build/scratch/b3: the header and cells.spice of the run
`signoff sim signoff/pucker_bias.toml op --corner tt` wrote, `optran 1 1 1 0 1u 0`), unless a row says
otherwise. On this tree that case converges by source stepping alone: dynamic and true gmin fail.

#### Where each homotopy stops

`set ngdebug` prints each step. Dynamic gmin steps the conductance on every diagonal from 1e-3 S down and
stops at 3.918e-7 S ("Last gmin step failed"); true gmin steps the devices' gmin and stops at 1.896e-6 S.
The path of each was followed by solving at a fixed value: `.option gshunt=G` (the diagonal conductance
held at G) and `.option gmin=G`.

Dynamic gmin's path, the macro with pb_wake, pb_ztc, pb_mirrors and pb_casbias replaced by fixed levels and
1 Gohm loads (blocks 1 to 3 alone):

| G (S) | pg | icopy | ithr | core ng | core ncg | guard sgc | guard sgt | guard h | guard cg | alive |
|---|---|---|---|---|---|---|---|---|---|---|
| 1e-6 | 0.814 | 0.926 | 0.926 | 0.639 | 0.213 | 0.793 | 0.563 | 0.470 | 0.950 | 0.000 |
| 4e-7 | 0.934 | 0.404 | 1.062 | 0.973 | 0.428 | 1.643 | 0.100 | 0.604 | 0.975 | 0.000 |
| 3e-7 | 1.070 | 1.078 | 1.081 | 0.619 | 0.245 | 0.776 | 0.485 | 0.643 | 0.620 | 1.463 |
| 1e-10 | 1.089 | 1.195 | 1.284 | 0.596 | 0.779 | 0.681 | 0.154 | 1.799 | 0.000 | 1.800 |

The conductance starves the guard's small nodes: h is fed ithr/4 (0.1 uA at the point) and sits at
0.6 V against 0.24 uA into the stepping conductance, so the inverter keeps the corrective on (cg 0.97)
while the core already runs far above its point. On the macro with pb_wake replaced by fixed levels,
between 3.95e-7 and 3.90e-7 S the corrective lets go and pg, the core's cascode bias ncg and the guard's
pair jump together (pg 0.933 to 1.038 V, ng 0.946 to 0.635 V, cg 0.974 to 0.698 V): a fold, which the
step cannot follow. On true gmin's path the fold is the
opposite event: at device gmin 1.9e-6 S the core is nearly dead (pg 1.390 V) and between 1.9e-6 and
1.8e-6 S the corrective turns on (cg 0.61 to 1.46 V, pg to 0.936 V, alive 1.45 to 0.04 V).

Both folds lie in the loop of blocks 1 to 3 (core, guard, pb_thr), with blocks 4 to 7 or without them
(dynamic gmin stops at 3.928e-7 S on blocks 1 to 3 alone, 3.918e-7 S on the macro; the true gmin path of
blocks 1 to 3 alone jumps between 1.9e-6 and 1.8e-6 S as the macro's does). Blocks 4 to 7 hang on pg and
pb_guard's itim and alive, and return only pdi and pdib, which pd sets; they decide only whether
Newton's step gets across the fold: blocks 1 to 3 alone complete by true gmin, the whole macro does not.
`.option itl2=200`, `500` and `1000` (Newton iterations a step, 100 at least in ngspice 45) complete
the macro by true, true and dynamic gmin. So on the macro the jump needs more than 100 iterations, and
whether the 100 suffice is luck. That is a setting, not a cure, and no deck was given it.

#### Holding nodes

Each of 278 nodes of xdut held at its value at the point by a source (scratch, one run a node): dynamic gmin
35, true gmin 161, source stepping 77, no point 5. Dynamic gmin completes only when a node of blocks 1 to
3 (pg, ng, pcg, pdg, ndg, xa, xb, ithr, nd, guard a, sgc, sgt), one of seven pb_wake nodes or one
resistor body of pb_ztc is held. Holds that should not matter change the outcome as well: along pb_ztc's
rc ladder the taps cf1 to cf4 give source, true, source and true gmin in turn. So no single node stops
the stepping; the margin is about nil.

Same case, the deck unchanged but for one option (ngspice's gmin 1e-15 or 1e-11, gshunt 1e-12 or 1e-14,
klu, reltol 1e-4, abstol 1e-13), eight runs; "by gmin" counts dynamic or true gmin:

| netlist | by gmin |
|---|---|
| macro as it is | 3 of 8 |
| pb_mirrors replaced by 1 Gohm loads | 8 of 8 |
| pb_mirrors without its MOS capacitors | 7 of 8 |
| pb_mirrors without its sources, or without its sinks | 8 of 8 |
| pb_ztc replaced | 7 of 8 |
| pb_wake replaced by fixed levels | 7 of 8 |
| blocks 1 to 3 alone | 8 of 8 |

With six of these runs (all but reltol and abstol) at codes 0, 8 and 15 and the three corners, only tt
code 8 is short (3 of 6); the other eight cases give 6 of 6.

#### Attempts

**Attempt 7, a fixed sink on pg.** A sink on pg that does not follow the core keeps the core
from running nearly dead on true gmin's path. An ideal 100 Mohm from pg to vss: all nine pd-low cases
(codes 0, 8, 15, three corners) by gmin in all six runs each, 54 of 54. The same from kit devices in a
scratch copy of pb_top: ithr/32 (a guard pmos unit on ithr into an nmos diode w=4 l=4, copied by w=0.5 l=4
onto pg; off in power-down with ithr), 54 of 54 too, and through a scratch configuration
(`signoff sim build/scratch/b3/cfg/pb.toml op op_pd --corner tt,ss_cold,ff_hot -j 2`) op and op_pd give
1 at all 18 cases, pd low by dynamic gmin at ff_hot, true gmin at ss_cold and tt (dynamic at tt code 0).
Its cost (`signoff sim build/scratch/b3/cfg/pb.toml psrr --corner tt,ss_cold,ff_hot -j 2`), tt /
ss_cold / ff_hot:

| row | limit | 115a652 (doc/notes-circuit.md) | attempt 7 |
|---|---|---|---|
| rejection_dc (code 8) | >= 40 dB | 56.1 / 49.96 / 61.0 | **39.1 / 38.4 / 39.8** |
| rejection_dc_code0 | >= 40 dB | 48.5 (ss_cold) | **37.6 / 36.8 / 38.3** |
| rejection_dc_code15 | >= 40 dB | 49.8 (ss_cold) | 40.3 / **39.6** / 40.9 |
| rejection_1mhz_code0 | >= 26 dB | 26.32 (ss_cold) | 26.46 (ss_cold) |
| isrc0, code 8 (uA) | | 9.975 / 7.273 / 14.426 | 10.032 / 7.306 / 14.519 |

Cause: ithr, and a resistor's current from pg, follow the supply (ithr is vdd across pb_thr's
resistor), and 11 nA into pg moves isrc0 by 57 nA at tt. The DC sensitivity of isrc0 (two ops 10 mV
apart, scratch, code 8) is 0.084 / 0.18 %/V at tt / ss_cold as it is, 0.57 / 0.71 %/V with ithr/32 and
0.46 / 0.68 %/V with the ideal 100 Mohm. The same scratch configuration with itc_temp's fallback off
(`signoff sim build/scratch/b3/cfg/pb.toml itc_temp --corner tt,ss_cold,ff_hot -j 2`): the 27 C op
converges by true gmin, the -40 C op then fails every homotopy at tt and ff_hot, as without the sink
(doc/notes-circuit.md); ss_cold prints all its figures. Not kept: nothing drawn, pb_top unchanged.

**Attempt 8, a sink on pg that follows the core.** A sink in proportion to the core's current has no
supply term: four or eight nmos w=0.42 l=20 in series from pg, gates on pb_mirrors' ng (about 1.2% and
0.6% on isrc0 at tt), or four on pb_casbias' vb, kit devices placed at the top of the deck (scratch).
Eight on ng: tt by gmin at codes 0, 8 and 15 in 17 of 18 runs, ss_cold no point at codes 0, 8 and 15 in
any of the six runs, source stepping included; four on ng and four on vb: tt code 8 6 of 6, ss_cold code 8
no point in any run. The sink feeds the core's current back into its own high node, positive feedback
in the core's loop; that it brings a fold of its own at ss_cold is likely but was not traced. Not kept.

**Attempt 9, a smaller fixed sink.** To bound attempt 7's cost on rejection, ideal 1 nA and 3 nA sinks
from pg (scratch): tt code 8 gives 6 of 6 runs by gmin at 1 nA and 4 of 6 at 3 nA (ss_cold code 8 6 of
6 both). An outcome that does not follow the size is the solver's margin, as attempt 1 found; no kit
device was sized for it. Not kept.

#### State

No cure holds: blocks 1 to 7 and every deck are unchanged, and the decks brownout, detector, pd_cycle,
itc_temp and mismatch keep the transient fallback. Not run, since no cure stood to be judged: the bench
set at the three corners, the loop-break at ss_cold, the scratch decks of brownout, detector, pd_cycle and
mismatch with attempt 7. Best figure: attempt 7 gives all 18 op cases by gmin, but it misses
rejection_dc at every corner (38.4 dB worst against 40) and fails itc_temp's -40 C op at tt and ff_hot.

Both folds lie in blocks 1 to 3: the guard's corrective changes state on each homotopy's path, since h
is fed ithr/4 against the stepping conductance. The sinks on pg tried from blocks 4 to 7 either move the
cost to rejection (attempt 7) or bring a failure of their own (attempt 8). The cure to try next is in
pb_guard: h and the corrective's gate driven so that the corrective does not engage while the core runs
above its threshold, for example h fed from a larger share of ithr with the trip scaled to match (not
tried). pb_guard is drawn; its layout script and extraction change with it.

No line for signoff/pending is proposed: op_converges_pd_low and op_converges_pd_high are met at all 18
cases, and no row judges whether the other decks need the transient fallback. What stays open is design
review X3 (its rule that no bench at a locked corner needs the fallback): brownout, detector and pd_cycle
at tt, itc_temp at tt and ff_hot, mismatch at tt and ss_cold.
