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

Each trim code gets two ngspice runs. Both start from rest (`uic`), because the operating point at a
0 V supply can need gmin stepping at cold corners, which the log check refuses.

| run | what it does |
|---|---|
| sweep | supply up over 0.5 s with pg held at 0 V, rest until 1 s, then pg up to vdd and back down one step every 0.1 s of simulated time |
| start-up | supply 0 to vdd in 1 us, pg free, 200 us; pg is averaged over the last 10 us |

The sweep is a quasi-static transient, not a `.dc` sweep. Under the sign-off command's settings
(ngbehavior=hsa) ngspice solves each `.dc` point as a fresh operating point, so a `.dc` sweep would
neither follow one branch nor pass the log check. The displacement current of pg's capacitance
(about 0.15 pA for 15 pF) lies far below the current floor. The sweep integrates by gear: at 0.1 s steps the trapezoidal
rule keeps the capacitor currents of a logic edge (the guard letting go, pb_wake's gates) alternating
from step to step, undamped, and i(vbrk) carries them. The start-up keeps the trapezoidal rule. Each run stops after five times its least
number of timepoints, so an oscillating circuit ends by count.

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
| log | ngspice exits non-zero, or its log shows gmin or source stepping, a transient operating point, a singular matrix, a convergence failure or a stop at the timepoint limit |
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

Information lines give the resting pg, each crossing's slope and class, and the closest approach of
|I| to zero away from any crossing or span, which shows how far a dead state lies from the floor.

## Use

From the project's root, as the sign-off command runs it:

```
python3 -m pucker_bias.loopbreak --vdd "$SIGNOFF_VDD"                # leaves from $SIGNOFF_NETLIST
python3 -m pucker_bias.loopbreak --vdd "$SIGNOFF_VDD" --schematic    # leaves from spice/*.spice
```

$SIGNOFF_HEADER (models, temperature, `.param vdd`) is always included. `--codes`, `--step`, `--dir`
and `--root` serve design runs.
