### The loop-break driver off res_xhigh_po's false root (design review X1, Y2)

**The sweep landed on the false root where pb_wake switches** (`signoff sim signoff/pucker_bias.toml
loopbreak_schematic --corner ss_cold` at 1477503, schematic leaves): code 0 refused (start-up pg
rests at 0.8707 V and matches no crossing, nearest 0.5970 V), code 15 refused (crossing 1 up at
0.8321 V, down at 0.5779 V). The first pass of the new driver on the same leaves (scratch run of
`python3 -m pucker_bias.loopbreak --vdd 1.7 --schematic --codes 0`, the sign-off command's ss_cold
header and .spiceinit) shows where: in the step from pg 1.060 to 1.061 V on the way up, where the
detector's decision falls, rt went to -500.8 V, r1 to -811 V, nd to 3.08 V and ithr's diode to
1.59 V, all at 107.066 s, and stayed there for the rest of the sweep. Cause: pb_wake switches whole
within one 0.1 s step (Y2), and so many nodes moving within one step is where ngspice lands on the
root of the res_xhigh_po body (tools notes). No silicon does this: a simulator artifact, kept out of
every figure. Fix, two parts:

- A rails check in the driver. Both decks save `xdut.xthr.rt`, `r1` to `r7`, `nd` and `xdut.ithr`;
  no figure when one leaves the rails (below -0.2 V or above v(vdd) + 0.2 V at any time point) or
  when nd or ithr's diode leaves its band (0.15 to 0.8 V, 0.15 to 0.9 V) at a sweep point or over the
  start-up's last 10 us. The limits are read from benches/rails.ctl. A trip names the node, value,
  time and pg.
- Refined spans. After each pass the driver finds each step where alive, `xdut.xwake.ok` or en
  crosses vdd/2, and each step where the check trips, and reruns the sweep from rest with those
  steps (3 points either side) taken at fine steps: 1 mV in 1 us, held to 30 us, I read at the end,
  time steps at most 1 us (a clock PWL with a corner every 1 us). The opening supply ramp is 0 to
  vdd in 100 us at the same fine steps up to 300 us. At most 4 passes.

The same code 0 then: pass 2 off the root at 1.0607 V, but the alive event on the way down, now
reached on the true branch, struck the root in its coarse step (rt 3.09 V, r1 -4322 V at 243.552 s,
pg 0.9465 V); pass 3 had no level change across a coarse step and no trip. One stable crossing at
0.87074 V, isrc0 5.9453 uA, as in the earlier notes' runs. 86 s for the code.

Settings tried (each once, on the runs of the tables below):

| setting | value | outcome |
|---|---|---|
| fine point | 1 mV in 1 us, held to 30 us, read at the end | fine and coarse I agree within 0.144 nA away from events, over the 125 spans of the mismatch samples that have a coarse pass on the rails to compare with (doc/records/loopbreak_mismatch.md) |
| time step in fine spans | at most 1 us by a clock PWL, a corner every 1 us | about 4.5 time points a microsecond (ngspice cuts the step to a tenth after each corner): some 130 a fine point, 40% of a code's time |
| points refined either side of a step | 3 | events that moved by one step between passes stayed inside the span; no code needed a pass for a moved event |
| passes | 4 at most | 2 at most codes; 3 where the root in pass 1 hid a later event (ss_cold code 8 extracted: alive on the way down) or struck again at one (ss_cold code 0 schematic, scratch run); never 4 |
| opening | supply 0 to vdd in 100 us, fine steps to 300 us, rest with pg at 0 V to 1 s | the last level change at 105 us (ss_cold); no trip in the opening at any run |
| level threshold | vdd/2 | a coarse read inside a level's edge can sit at 5% of vdd (alive 0.08 V at tt, code 15): it counts as low, and the agreement leaves such points out |

**A coarse point beside an event differs from the fine one.** The first agreement figure compared every
point of equal levels and gave 794 nA at tt, code 15, down sweep near 1.227 V (blocks 1 to 3
extracted): the coarse read there lies within the step where alive rises (alive 0.08 V, I 18.0 uA against
the fine run's 18.8 uA). Cause: the coarse point is an interpolation across the event, which is what
the refinement replaces. Fix: the agreement compares only points whose levels are steady at the point
and at both neighbours in both passes.

**Timestep too small after a root struck away from the mode logic** (first start of `make lb-mismatch`
at 407d6a6, stopped after 5 samples at tt; blocks 1 to 3 extracted): samples 3 and 5 refused at
code 0 with ngspice's "Timestep too small" (sample 3 pass 2 at 231.501 s, "trouble with node
xdut.pdi"; sample 5 pass 1 at 254.704 s, "bpd#branch"). Both runs had written their data up to the
stop, and the rails check on it shows the cause: pb_thr sat on the false root from 183.409 s (sample 3,
rt -296.5 V, pg 1.7549 V) and from 184.372 s (sample 5, rt -369.2 V, pg 1.7663 V), both on the down
sweep 35 to 45 steps after the turn at vdd, where none of alive, ok or en changes; the stops came 50
to 70 s later, with pb_thr's chain still at hundreds of volts. Nothing moves in that step: in sample 2 of the restarted run (code 0, pass 1,
the same signature at pg 1.7655 V), every saved node is steady over the 35 coarse steps from the turn
to the trip (rt 1.7960 V, nd 0.4122 V, ithr's diode 0.5143 V, I falling 0.12 nA a step, alive, ok and
en low), the step before is 0.1 s, and ngspice then takes a step of 24 us that lands on the root (rt
-412.6 V, nd -0.895 V): a rejected 0.1 s step and its cut-back, the solver's own doing with no event
in the circuit. A simulator artifact, not the circuit. Fix: a pass that ngspice stops with its time step
too small is judged up to where it stopped, and the stop's step is refined like a trip (refused
inside a fine span or the opening). Rerun of the two samples' code 0 with the stored headers and
netlists (`python3 -m pucker_bias.loopbreak --vdd 1.8 --codes 0`, scratch folders): sample 3 in 3
passes (the span at pg 1.757 to 1.751 V down refined, the stop's step merged into the span at the
detector's event), crossing 1.11470 V, isrc0 8.1108 uA; sample 5 in 3 passes, crossing 1.11595 V,
isrc0 7.9696 uA; each one stable crossing.

### Rails and band at the three corners (healthy tree)

`signoff sim signoff/pucker_bias.toml loopbreak --corner tt,ss_cold,ff_hot -j 2` (blocks 1 to 3
extracted), codes 0, 8 and 15 alike within 0.1 mV:

| corner | nd (V) | band | ithr's diode (V) | band |
|---|---|---|---|---|
| tt | 0.4124 | 0.15 to 0.8 | 0.5158 to 0.5159 | 0.15 to 0.9 |
| ss_cold | 0.4734 | 0.15 to 0.8 | 0.6999 to 0.7000 | 0.15 to 0.9 |
| ff_hot | 0.3416 | 0.15 to 0.8 | 0.2970 to 0.2971 | 0.15 to 0.9 |

Over the sweep's points of the last pass and over the start-up's last 10 us; the schematic leaves
give the same within 0.4 mV (ss_cold: nd 0.4731 V, diode 0.6999 to 0.7000 V). The nearest margins:
ithr's diode 0.147 V above its floor at ff_hot and 0.200 V under its ceiling at ss_cold; nd 0.19 V
above its floor at ff_hot and 0.33 V under its ceiling at ss_cold. On the root the diode read 1.59 to
1.63 V and nd 3.1 V, far outside.

### Loop-break figures with refined spans

One stable crossing at every code and corner; pg (V) and isrc0 (uA) at the crossing, codes 0 / 8 / 15.

| command | leaves | corner | crossings | pg (V) | isrc0 (uA) | passes | s a code |
|---|---|---|---|---|---|---|---|
| `signoff sim signoff/pucker_bias.toml loopbreak --corner tt,ss_cold,ff_hot -j 2` | blocks 1 to 3 extracted | tt | 1 / 1 / 1 | 1.11369 / 1.08878 / 1.06004 | 8.1599 / 9.9748 / 12.3727 | 2 / 2 / 2 | 85 / 92 / 98 |
| the same | blocks 1 to 3 extracted | ss_cold | 1 / 1 / 1 | 0.87069 / 0.85271 / 0.83205 | 5.9487 / 7.2730 / 9.0185 | 2 / 3 / 2 | 85 / 122 / 85 |
| the same | blocks 1 to 3 extracted | ff_hot | 1 / 1 / 1 | 1.4226 / 1.3874 / 1.3465 | 11.774 / 14.426 / 17.945 | 2 / 2 / 2 | 70 / 72 / 84 |
| `signoff sim signoff/pucker_bias.toml loopbreak_schematic --corner tt,ff_hot -j 2` | schematic | tt | 1 / 1 / 1 | 1.11372 / 1.08882 / 1.06009 | 8.1575 / 9.9716 / 12.3681 | 2 / 2 / 2 | 65 / 74 / 68 |
| the same | schematic | ff_hot | 1 / 1 / 1 | 1.4226 / 1.3874 / 1.3465 | 11.774 / 14.426 / 17.944 | 2 / 2 / 2 | 63 / 62 / 58 |
| `signoff sim signoff/pucker_bias.toml loopbreak_schematic --corner ss_cold` | schematic | ss_cold | 1 / 1 / 1 | 0.87074 / 0.85276 / 0.83212 | 5.9453 / 7.2685 / 9.0121 | 3 / 2 / 3 | 87 / 60 / 114 |

The root struck in a coarse step at: ss_cold code 8 extracted (pass 1, rt -461.6 V at pg 0.9470 V,
up, alive), ss_cold code 15 extracted (pass 1, rt -482.1 V at pg 0.9483 V, down), tt code 15
schematic (pass 1, rt 3.134 V, r1 -1.2e4 V at pg 1.2261 V, down, alive), ss_cold schematic code 0
(pass 1, rt -500.8 V at pg 1.0607 V, up, the detector; pass 2, rt 3.086 V at pg 0.9465 V, down,
alive) and code 15 (pass 1, rt 3.111 V, r1 297 V at pg 0.9466 V, up, alive). Each was refined and the
rerun stayed on the rails: the root never struck inside a fine span. The ss_cold schematic run is
the one that refused codes 0 and 15 at 1477503. Every refined span is printed. These runs compared every point of equal levels (before the
agreement left out the points beside an event): within 0.15 nA at every span but two, 794 nA (tt,
code 15, extracted, alive near 1.227 V down) and 909 nA (ss_cold, code 8, extracted, alive near
0.947 V down), both from a coarse point inside the event's step (above).

Time a code: before, about 31 s (`signoff sim signoff/pucker_bias.toml loopbreak_schematic --corner
ss_cold` at 1477503, 92 s for three codes, schematic); after, 58 to 122 s (the table). A pass costs
about 25 s, and a pass with fine spans about 41 s, of which the some 40 fine points take
about 15 s; the start-up about 20 s (extracted). A corner of one bench takes the sum of its three
codes: 226 to 292 s extracted, 183 to 261 s schematic, against about 95 s before. CI runs the six
corner runs of the two benches side by side on its 8 cores, so they add some 3 minutes to its
longest path; `make check` as a whole was not run here.

### Trim and model fit decks

trim.py and model.py's transistor decks save pb_thr's nodes and ithr and apply the same check
(`spice.check_rails`, limits from benches/rails.ctl): the trim run at every point, the band over each
code's averaging span; the model's transients at every point, the band over each window's averaging
span and the wake run's last 2 us; the ac run's operating point (the transient fallback's point)
both. `signoff sim signoff/pucker_bias.toml trim --corner tt` (blocks 1 to 3 extracted): the check
held, figures unchanged in form (trimmed 9.9749 to 9.9772 uA, itc 9.8692 uA). `signoff sim
signoff/pucker_bias.toml model --corner tt` (blocks 1 to 3 extracted): the check held at every
transistor run and the operating point; agree_pct 0.5165, rdy_us 12.869 (0.5149 and 12.876 in the run of the
notes' "The model with modes", on the circuit before the release was restored; the difference was not
traced, the check only reads). Neither bench ran at
ss_cold or ff_hot.

### Under mismatch

`make lb-mismatch` (benches/lb_mismatch.toml, blocks 1 to 3 extracted, codes 0 and 8) at 0874215,
stopped at tt after 8 samples, then `signoff sim benches/lb_mismatch.toml loopbreak --corner ss_cold
--samples 30 -j 2`; each sample in doc/records/loopbreak_mismatch.md. tt: 8 of 8 one stable
crossing at both codes. ss_cold: 28 of 30 one stable crossing at both codes, 2 refused. The sign-off command's verdict on that run is 13 of 30 without a value: the 2 refusals and 11 accepted samples whose information lines echoed ngspice's message for a refined stop, which the command reads as a failed run (fixed since: the driver words a stop in its own terms; not rerun). The roots met at the mode logic's steps and at quiet
steps, and the stops after them, were all refined and cured except two, both the simulator's:

**A stop by count after the root** (ss_cold sample 5, code 0, pass 1): pb_thr landed on the root in
the coarse step at pg 0.9526 V on the way up (alive's event; rt 3.151 V, r1 -2115 V at 96.259 s),
and ngspice then crawled on it, 16055 of the run's 18555 points in the 13 s after, until the count
limit stopped the run. The driver refines a stop by time step but refuses one by count. Cure to make:
a stop by count preceded by a trip is judged up to there and the trip refined (a stop by count with no
trip stays refused: an oscillating circuit).

**The root inside a refined span** (ss_cold sample 10, code 8, pass 2): in the span of the detector's
event at pg 0.844 V on the way up, while the timer ran (alive and ok high, en low), ngspice's steps
were 0.06 to 0.5 us and a 5 ns step at 85.0000996 s, as en was about to rise, landed on the root (rt
3.092 V, nd 0.95 then 2.2 V, ithr's diode 1.14 then 1.61 V). Refining at 1 us does not keep the
solver off the root at the en edge every time. Cure to try: a trip inside a fine span reruns that span
with a finer clock (0.25 us), refused only if it strikes there again.

Sample 6 at ss_cold took all 4 passes at code 8 (roots at pg 0.840 and 1.044 V and a stop); the pass
limit is close to binding under mismatch.

### Proposed pending lines

The scratch configuration's rows are no sign-off rows; the line below stands for the record until the
two cures above are made:

    lb_mismatch:spec:one_crossing_mismatch  ss_cold samples 5 and 10 refused by the simulator (a stop by count after the false root; the root inside a refined span at en's edge); the run to repeat with the stop's new wording; tt samples 9 to 30 not run

### Open

- The two refusals under mismatch above: their cures are not made or run.
- tt samples 9 to 30 and a whole `make lb-mismatch` not run (about 2 minutes a sample with -j 2).
- `make check` as a whole not run; CI time estimated from the corner runs only.
