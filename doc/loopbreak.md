# Loop-break driver

`pucker_bias/loopbreak.py` counts the operating points of the core loop. It breaks the loop at `pg`,
the PMOS gate line of pb_top (`xdut.pg` in its decks), holds that node with a voltage source `Vbrk` and
sweeps it from 0 V to the corner's vdd and back. I(V) is the current that `Vbrk` delivers into the
node, `-i(vbrk)` in ngspice's sign. With the source removed the node obeys C dV/dt = -I(V), so each sign
change of I(V) is an operating point. The guard acts through pb_top, so its current is part of I(V).

| slope at the crossing | class |
|---|---|
| dI/dV > 0 | stable: a small rise of pg draws current out and pulls it back |
| dI/dV < 0 | unstable |

The rule is that of "Multiple operating points in a square-root domain first-order filter", Section
3.1 (g_o = dI_T/dV_c > 0 is stable). It is checked at every trim code against a start-up transient
with pg free: pg at rest must sit on a crossing that the slope calls stable.

## Runs

Each trim code gets a sweep, rerun in passes, and a start-up. All start from rest (`uic`), because the
operating point at a 0 V supply can need gmin stepping at cold corners, which the log check refuses.

| run | what it does |
|---|---|
| sweep, pass 1 | supply 0 to vdd in 100 us with pg held at 0 V, time steps at most 1 us for the first 300 us, rest until 1 s; then pg up to vdd and back down, one 1 mV step every 0.1 s of simulated time |
| sweep, pass 2 to 4 | the same run from rest, with each span of the pass before that needs it taken at fine steps |
| start-up | supply 0 to vdd in 1 us, pg free, 200 us; pg is averaged over the last 10 us |

The sweep is a quasi-static transient, not a `.dc` sweep. Under the sign-off command's settings
(ngbehavior=hsa) ngspice solves each `.dc` point as a fresh operating point, so a `.dc` sweep would
neither follow one branch nor pass the log check. The displacement current of pg's capacitance
(about 0.15 pA for 15 pF) lies far below the current floor. The sweep integrates by gear: at 0.1 s steps the trapezoidal
rule keeps the capacitor currents of a logic edge (the guard letting go, pb_wake's gates) alternating
from step to step, undamped, and i(vbrk) carries them. The start-up keeps the trapezoidal rule. Each run stops after five times its least
number of timepoints, so an oscillating circuit ends by count.

### Refined spans

pb_wake switches whole within one 0.1 s step twice a pass (where the guard's decision flips and where
vref crosses the detector's tap), and so many nodes moving within one step is where ngspice can land
on the false root of res_xhigh_po in pb_thr. After each pass the driver finds every step between two
adjacent points where a level changes (alive, the detector's decision `xdut.xwake.ok` or `en`, read
against vdd/2) and every step where the rails check trips. Each such coarse step, with 3 points on
either side, is taken again at fine steps in the next pass: from the last good point, pg steps 1 mV
in 1 us, is held to 30 us, and I is read at the end of the hold, when pg's displacement current has
gone. A clock source (a PWL into a resistor on its own node) has a corner every 1 us over each fine
point and over the opening, which holds ngspice's time step there to 1 us; `tmax` would bind the whole
sweep. The coarse part before a span is the first pass's run, and runs of coarse steps stay one ramp.
Passes repeat until no level change falls across a coarse step and the rails check holds. A trip
inside a fine span takes that span again with its clock four times finer (a corner every 0.25 us); a
trip at that clock or in the opening is refused. A pass that ngspice stops with its time step too
small (the false root's aftermath, or a switching event taken in one step), or at its timepoint limit
after pb_thr has left the rails (the root's slow crawl), is judged on what it wrote up to there, and
the step where it stopped is refined like a trip. A stop at the timepoint limit with pb_thr on the rails
may be an oscillating circuit and is refused, as is any other failure of a run.

| setting | value |
|---|---|
| levels | `xdut.alive`, `xdut.xwake.ok`, `xdut.en`, against vdd/2 |
| fine point | 1 mV step in 1 us, held to 30 us, read at the end |
| time step in fine spans and the opening | 1 us at most; 0.25 us where a fine span tripped |
| points refined either side of an event | 3 |
| passes | 4 at most |
| opening | supply 0 to vdd in 100 us, fine steps to 300 us, rest to 1 s |

Each span refined is printed with its sweep direction, pg range, points and time a point, and the
largest difference of I there from the same points read after coarse steps (in the last pass that
took them coarse with pb_thr on the rails), over the points away from events: every level the same at
the point and at both its neighbours, in both passes. A coarse point beside an event is an
interpolation across the switching and is what the refinement replaces.

### Rails check

Both decks save pb_thr's chain (`xdut.xthr.rt`, `xdut.xthr.r1` to `r7`, `xdut.xthr.nd`) and
`xdut.ithr`. The limits are read from benches/rails.ctl, the single source that the benches' own
check includes (its format is theirs); a missing file, a missing line or a garbled line fails the command.

| check | where | refused when |
|---|---|---|
| rails | every time point of both runs | a node of the chain or ithr below -rails_margin_v or above v(vdd) + rails_margin_v |
| nd band | every sweep point; the start-up's last 10 us | nd outside nd_min_v to nd_max_v |
| ithr diode band | the same | v(vdd) - v(xdut.ithr) outside ithr_dio_min_v to ithr_dio_max_v |

| line in benches/rails.ctl | value |
|---|---|
| `let rails_margin_v` | 0.5 V (a dead supply leaves the chain 0.34 V above it at ss_cold) |
| `let nd_min_v`, `let nd_max_v` | 0.15 V, 0.8 V |
| `let ithr_dio_min_v`, `let ithr_dio_max_v` | 0.15 V, 0.9 V |

A trip names the node, its value, the time and pg.

### Settings

| setting | value |
|---|---|
| trim codes | 0, 8, 15 |
| sweep step | 1 mV default, 2 mV at most, dividing 0 to vdd into whole steps |
| current floor | 10 pA (gmin and abstol 1e-15) |
| up and down crossings agree within | 2 steps |
| start-up pg to its crossing | 10 mV |
| start-up at rest | pg moves at most 10 mV over the last 10 us |

## Bench fixture

The decks load pb_top as the benches' fixture does, with pd held low for the whole sweep.

| pin | held by |
|---|---|
| vdd | source through 1 ohm |
| trim0..trim3 | vdd-referred level through 1 kohm (high follows the supply) |
| pd | vdd-referred level through 1 kohm, low |
| isnk0, isnk1, isrc0, isrc1, itc | 0.9 V through 1 kohm, 2 pF to vss |
| rdy | 100 fF to vss |

## Undecided spans

Where |I| stays below the floor at two or more adjacent points, its sign cannot be trusted and the
sign changes inside the span are not counted. Such a span appears where the core rests dead, with pg
near vdd and only leakage flowing. If the start-up transient rests inside the span (within 10 mV of its
ends, on both sweeps), the span holds an operating point that the transient itself shows stable: it is
counted as one stable crossing placed at the resting pg, and its ends are printed as information. The
slope convention is then not checked at that code. A span that holds no resting point leaves the count
undecided and is refused.

## Checks

The driver prints no figure and exits with status 1 when any of these holds at any code.

| check | refused when |
|---|---|
| supply | `--vdd` missing, or the deck's supply differs from it by more than 1 mV |
| ends | a sweep does not run from 0 V to vdd (or back) within half a step |
| points | points missing, extra, not monotonic, not finite, or a current of exactly zero |
| log | ngspice exits non-zero, or its log shows gmin or source stepping, a transient operating point, a singular matrix, a convergence failure or a stop at the timepoint limit (a sweep pass stopped by its time step, or by its timepoint limit after a trip, is refined instead, above; the accepted pass has a clean log) |
| rails | pb_thr's chain or ithr off the rails, or nd or ithr's diode out of its band (above), in the last pass, in a fine span, in the opening or in the start-up |
| passes | a level change, a trip or a stop of ngspice still needs refining after 4 passes; a trip or a stop inside a fine span at the 0.25 us clock or in the opening; a stop at the timepoint limit with pb_thr on the rails; a level that changes between the end of the fine opening and the sweep's start |
| agreement | the up and down sweeps differ in crossing count, place a crossing more than 2 steps apart, differ in slope sign, or differ in undecided spans |
| undecided | a span below the floor holds no resting point |
| start-up | not at rest, wrong length or supply, matches no crossing, or rests on a crossing called unstable |

## Figures

Printed once for each code, in the order 0, 8, 15.

| figure | meaning |
|---|---|
| crossings | operating points: sign changes of I(V) outside undecided spans, plus an undecided span that holds the resting pg |
| stable | of these, the stable ones |
| codeC_xK_v | crossing K's voltage at pg (V) |
| codeC_xK_iout_ua | isrc0's output current there (uA) |

Information lines give each pass's level changes and trips, each refined span, the band that nd and
ithr's diode held, the resting pg, each crossing's slope and class, and the closest approach of |I|
to zero away from any crossing or span, which shows how far a dead state lies from the floor.

## Use

From the project's root, as the sign-off command runs it:

```
python3 -m pucker_bias.loopbreak --vdd "$SIGNOFF_VDD"                # leaves from $SIGNOFF_NETLIST
python3 -m pucker_bias.loopbreak --vdd "$SIGNOFF_VDD" --schematic    # leaves from spice/*.spice
```

$SIGNOFF_HEADER (models, temperature, `.param vdd`) is always included. The trim codes run side by
side, one ngspice process each (`--jobs` caps them); each code has its own decks and data files. `--codes`,
`--step`, `--dir` and `--root` serve design runs.

`make lb-mismatch` runs it under 30 mismatch samples at tt and ss_cold, codes 0 and 8, blocks 1 to 3
extracted (benches/lb_mismatch.toml), outside CI; the result is in doc/records/loopbreak_mismatch.md.
