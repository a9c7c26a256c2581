## Loop-break driver and operating point

### Undecided span at the resting point (design review V2)

**The driver printed no figure when the start-up rested in a dead state.** With the kick on icopy at
ss_cold, |I| stays below the 10 pA floor from 1.427 V to vdd (1.700 V), the start-up rests at 1.698 V
inside that span, and the driver refused the run, so the fault check saw no catch. Cause: every undecided span was
refused, including one that holds the start-up's resting point, which the transient itself shows to be
stable. Fix: such a span counts as one stable crossing, placed at the resting pg, with its ends printed
as information; a span that holds no resting point is still refused, and so is a resting point on no
crossing (doc/loopbreak.md). Cases: tests/cases/loopbreak/sweep_dead.dat (a guard-less core curve),
toy_leaves_rest_dead.spice (end to end).

Runs after the fix, on scratch copies of the circuit of commit 08458cb (old pins), code 0 / 8 / 15:

| circuit | command | corner | crossings | stable | crossing 1 (V) | crossing 2 (V) |
|---|---|---|---|---|---|---|
| kick_on_icopy.patch applied | `signoff sim signoff/pucker_bias.toml loopbreak --corner tt,ss_cold -j 2` (blocks 1 to 3 extracted) | ss_cold | 2 / 2 / 2 | 2 / 2 / 2 | 0.8707 / 0.8527 / 0.8321 | 1.6980 / 1.6978 / 1.6978 |
| kick_on_icopy.patch applied | the same run | tt | no figure | | | |
| corrective XMk removed from pb_guard | `signoff sim signoff/pucker_bias.toml loopbreak_schematic --corner tt,ss_cold -j 2` (schematic) | ss_cold | 2 / 2 / 2 | 2 / 2 / 2 | 0.8708 / 0.8528 / 0.8321 | 1.6985 / 1.6982 / 1.6982 |
| corrective XMk removed from pb_guard | the same run | tt | no figure | | | |

The second crossing is the undecided span from 1.427 V to 1.700 V on both circuits, at every code, and
the outputs there are 0 uA: the dead state. The unstable point B lies inside the span. At ss_cold the
fault row one_crossing now sees 2.

**At tt neither circuit has a second operating point in DC, and the driver still refuses.** The sweep
finds I above the floor and positive all the way from crossing A to vdd: with the kick on icopy,
code 8, 14.0 pA at 1.800 V, 14.6 pA at 1.797 V, 27 pA at 1.760 V (extracted); without the corrective,
14 pA at 1.800 V, 143 pA at 1.700 V (schematic). So the sweep shows one crossing, and the 200 us
start-up, which has not left the top rail, "rests" at 1.797 V (kick on icopy) and 1.797 V (no
corrective) on no crossing. The start-up's pg does fall there, by 0.41 mV from 50 to 200 us with the
kick on icopy, about 2.7 V/s, which with the 14.6 pA of the sweep puts about 5.4 pF on pg: the core leaks
out of its dead state in an estimated 0.1 to 1 s. The rest check (10 mV over 10 us) cannot see
so slow a drift, and the start-up check, unchanged, refuses a rest that matches no crossing. No figure
is printed at tt for either circuit. The driver was not changed further: a floor or rest tolerance
moved to make the fault print 2 at tt would call a leaking core dead. The fault stays caught at ss_cold
only if the fault check counts a missed row at one corner beside a run with no figure at another; that
was not run.

### Python decks on the new pins

loopbreak.py, trim.py and model.py write `xdut vdd 0 trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0
isrc1 itc rdy pb_top` with pd held low (`Vcpd cpd 0 dc 0`). The loop-break decks hold the pins
themselves as the fixture does: trim pins and pd from vdd-referred levels through 1 kohm, itc on its
0.9 V line with 2 pF, rdy loaded by 100 fF. The trim and model decks take those from the fixture. The
toy top cell in tests/cases/loopbreak/ has the new pins. pytest: 96 passed. None of these decks has run
on the macro: pb_top still has the old pins on this branch. The model's own decks (the fitted
pb_model.va) do not yet have pd, itc and rdy pins; with the new fixture, rdy would be a node with only
a capacitor.

### Operating point without the transient fallback (design review V1)

Scratch decks in build/v1 (old pins, code 8, pd absent, outputs on the fixture's lines), `.op` with the
transient op switched off (`optran 1 1 1 0 1u 0`: a zero step deselects it):

| corner | blocks 1 to 3 | dynamic gmin | true gmin | source stepping | pg (V) | isrc0 (uA) |
|---|---|---|---|---|---|---|
| tt | extracted | fails | converges | | 1.08879 | 9.975 |
| ss_cold | extracted | fails | fails | fails | no point | |
| ff_hot | extracted | converges | | | 1.38738 | 14.427 |
| tt | schematic | converges | | | 1.08883 | 9.972 |
| ss_cold | schematic | converges | | | 0.85277 | 7.269 |
| ff_hot | schematic | fails | converges | | 1.38739 | 14.426 |

With the fallback on, ss_cold extracted reaches 0.85263 V and 7.279 uA through the transient op.

What stops the homotopies, from scratch decks at ss_cold with blocks 1 to 3 extracted, one node held
by a source at its value at the intended point:

| held | dynamic gmin | true gmin | source stepping |
|---|---|---|---|
| nothing | fails | fails | fails |
| guard cg, h, a, sgt, sgc or vb | fails | converges | |
| icopy | fails | converges | |
| ithr (the guard's threshold diode) | converges | | |
| pb_thr's nd | fails | fails | fails |
| pg | converges | | |
| nothing, `.nodeset v(xdut.pg)={vdd-0.7}` | fails | fails | converges |

The same nodeset gives source stepping at tt (1.08879 V, 9.975 uA) and at ss_cold (0.85271 V,
7.273 uA). Two mechanisms stop the stepping: true gmin and source stepping lose the guard's decision
loop (core, icopy, winner-take-all, rail-to-rail stage, corrective, pg), whose gain at the hand-over is
that of a comparator; dynamic gmin loses the guard's threshold diode at ithr, which is fed 0.36 uA and
gates ten PMOS units, while pb_thr's own node nd is not at fault. The schematic blocks converge where
the extracted ones do not (and the reverse at ff_hot); the extracted guard differs in DC only in device
orientation (source and drain swapped on most PMOS copies) and its dummy devices, so the margin of
either homotopy is small everywhere.

With the same nodeset on the bench deck of the table above (old pins), the `.op` converges without the
transient op at every locked corner:

| corner | extracted blocks 1 to 3 | schematic |
|---|---|---|
| tt | source stepping, pg 1.08879 V | true gmin, pg 1.08883 V |
| ss_cold | source stepping, pg 0.85271 V | dynamic gmin, pg 0.85277 V |
| ff_hot | dynamic gmin, pg 1.38738 V | true gmin, pg 1.38739 V |

Attempt 1, the corrective's length (scratch netlists only, nothing committed): a weaker corrective
lowers the gain of the guard's loop at the hand-over. XMk at l=16 (about half of the 18 uA on-current at
ss_cold) gave a point at all six cases of the table (tt extracted only by source stepping, true gmin
now failing there); l=12 failed at ss_cold extracted again while tt extracted converged by dynamic gmin,
which l=8 and l=16 do not; l=4 failed at ss_cold. An outcome that is not monotonic in the size is the
solver's margin, not a cure, so the length stays at 8.

Not mended: V1 stays open. The node and loops that stop the homotopies are found (above); no circuit
cure was found in the time, and attempts 2 and 3 were not made. benches/op.sp (new pins, pd low and
high) and its rows op_converges_pd_low and op_converges_pd_high are in signoff/pucker_bias.toml; the
bench has not run on the macro, since pb_top has the old pins here. Run on the old pins (the scratch
copy build/v1/op_old.sp, the same control section) it prints op_pd_low = 1 at tt and ff_hot and no
figure at ss_cold (extracted), and op_pd_low = 1 at all three corners on the schematic. ramp_fast, psrr
and loopbreak_schematic were not rerun, since the circuit did not change.

### First runs on the new pins

On a scratch copy of the modes branch's first cut (pb_top with pd, itc and rdy, blocks 6 and 7,
fixture on the new pins) with this branch's pucker_bias/ and benches/op.sp, schematic:

| run | corner | result |
|---|---|---|
| `signoff sim signoff/pucker_bias.toml op --corner tt,ss_cold,ff_hot --schematic -j 2` | tt | op_pd_low 1 (pg 1.0888 V, isnk0 9.974 uA, isrc0 9.972 uA, itc 9.969 uA, rdy 1.800 V); op_pd_high 1 (pg 1.800 V, rdy 0 V, isrc0 -3.28 uA) |
| the same run | ss_cold | no figure: the `.op` fails without the transient op, at pd low |
| the same run | ff_hot | op_pd_low 1 (pg 1.3874 V, isrc0 14.426 uA, itc 11.441 uA); op_pd_high 1 (pg 1.950 V, isnk0 11.2 uA, isrc0 -298.7 uA, itc 30.2 uA) |
| `signoff sim signoff/pucker_bias.toml loopbreak_schematic --corner tt,ss_cold -j 2` | ss_cold | crossings 1 / 1 / 1, stable 1 / 1 / 1, pg 0.8707 / 0.8528 / 0.8321 V |
| the same run | tt | no figure: code 8's sweep stops at 238 s (timestep too small at xdut.pdi); code 15's up sweep crosses at 1.0601 V and its down sweep at 0.7704 V |

The `.op` currents in power-down at ff_hot (isrc0 -299 uA into the pin) and tt (-3.3 uA) are not
those of a power-down; whether they are a false point of the `.op` or the circuit's is not known. At tt,
code 15, I(V) on the way down is 17.3 uA at 1.06 V against -2 nA on the way up, equal again from 1.5 V:
the macro with its modes has a memory that the quasi-static sweep crosses when pg passes the dead
state. The code 15 sweep rerun with the modes' nets saved shows it: pdi stays at 0 V, alive falls to
0 V as pg passes about 1.25 V on the way up and stays low all the way down to 0 V, and pg sinks 16.8 uA more at 0.9 V on the way down (10.1 uA against -6.7 uA), the order of the
corrective's on-current (cg was not saved); en follows alive. The guard's decision, as buffered into alive, does not return when the core does. The
loop-break row cannot pass at tt until it does.
