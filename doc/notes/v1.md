## Operating point without the transient fallback (design review V1)

### Diagnosis on the macro with its modes

Runs of benches/op.sp (code 8, `optran 1 1 1 0 1u 0`, pd low then pd high), the circuit of this branch
unchanged:

| run | corner | pd low | pd high |
|---|---|---|---|
| `signoff sim signoff/pucker_bias.toml op --corner tt,ss_cold,ff_hot -j 2` (blocks 1 to 3 extracted) | tt | 1, pg 1.0888 V, isrc0 9.975 uA, itc 9.869 uA | 1, pg 1.800 V |
| the same run | ss_cold | no figure: no point | no figure (the pd-low failure voids the run) |
| the same run | ff_hot | 1, pg 1.3874 V, isrc0 14.426 uA, itc 11.329 uA | 1, pg 1.950 V |
| the same with `--schematic` | tt | 1, pg 1.0888 V, isrc0 9.972 uA | 1, pg 1.800 V |
| the same with `--schematic` | ss_cold | no figure: no point | no figure |
| the same with `--schematic` | ff_hot | 1, pg 1.3874 V, isrc0 14.426 uA | 1, pg 1.950 V |

In power-down the outputs are -3.3 pA (tt) and -0.30 nA (ff_hot) at isrc0: the power-down point is a
real one. At ss_cold the pd-high `.op` converges by dynamic gmin in the same run (its log), but ngspice's
error on the pd-low `.op` voids the run, so op_converges_pd_high shows no value there either.

Which homotopy converges, from a replay of the bench's deck in scratch (build/v1, the same cells and
start-up file as signoff's; the figures equal those above):

| blocks 1 to 3 | corner | pd low | pd high |
|---|---|---|---|
| extracted | tt | source stepping (dynamic and true gmin fail) | dynamic gmin |
| extracted | ss_cold | none | dynamic gmin |
| extracted | ff_hot | dynamic gmin | dynamic gmin |
| schematic | tt | dynamic gmin | dynamic gmin |
| schematic | ss_cold | none | dynamic gmin |
| schematic | ff_hot | true gmin | dynamic gmin |

Against the old pins, the schematic at ss_cold now fails too (dynamic gmin converged there before), and
tt extracted converges only by source stepping.

**The pg nodeset of attempt 1 no longer gives a point.** `.nodeset v(xdut.pg)={vdd-0.7}` fails at
ss_cold, extracted and schematic. So do nodesets on pg, vcn and vcp; on pg, icopy and ithr; on those
five; and on 16 nodes of blocks 1 to 7 at the values of the transient op (itim and en at vdd). A source
holding one node at its value at the point still gives one, at ss_cold, pd low:

| held | extracted | schematic |
|---|---|---|
| pg, icopy or ithr | dynamic gmin | dynamic gmin |
| guard sgc | dynamic gmin | fails |
| guard sgt | source stepping | fails |
| guard a | fails | dynamic gmin |
| core ng | fails | dynamic gmin |
| vcn or vcp (pb_casbias) | true gmin | true gmin |
| guard h, cg or vb; pb_thr nd; alive, itim | fails | fails |
| en or vref | source stepping | fails |

What does not stop it, each tried at ss_cold on both netlists and still failing: pb_ztc taken out; pb_wake
replaced by held levels (pdi 0, pdib and en at vdd); the detector's hysteresis device XNh removed; the
timer's tie XPtie removed. So the failure lies in blocks 1 to 5 with their power-down devices, the two
self-biased loops (core with guard, pb_casbias) taking part. Source stepping stands for a supply ramp
from 0 V: a DC sweep of vsup with the fallback off stops at 0.375 V (schematic) and 0.540 V (extracted),
every device in weak inversion and the guard not yet deciding. At the schematic's last point the
core's nodes move fastest and faster each step (ng 5.5 mV for 5 mV of supply), so the stop is the core's
own loop taking off at 0.38 V: a turn that source stepping cannot follow while the dead state stands at
that supply and the guard does not yet act there.

**The fallback's point at ss_cold is not the macro's DC point.** With ngspice's transient op the pd-low
point at ss_cold has itim at 0.24 V and en at 0 V (extracted and schematic): the pseudo-transient ends
inside the wake-up timer, with the outputs steered to their dump. In DC itim is at vdd and en is high.
At tt and ff_hot the same point has en high.

### Attempts at a circuit cure

Attempt 1 (the corrective at l=16) is in the loop-break notes; on this macro it fails at ss_cold,
extracted and schematic.

**Attempt 2, a DC path on vcp (pb_casbias).** Holding vcp gives true gmin, and while the block's own
loop is dead vcp is held at vdd only by the start-up device's decision. Scratch, pd low (pd high converges by
dynamic or true gmin in every run of this table that has it):

| vcp to vss | tt E / S | ss_cold E / S | ff_hot E / S |
|---|---|---|---|
| ideal 0.8 Mohm | true gmin / dynamic | true gmin / true gmin | dynamic / true gmin |
| ideal 1.0 Mohm | source / dynamic | true gmin / true gmin | dynamic / true gmin |
| ideal 1.2 Mohm | source / dynamic | true gmin / true gmin | dynamic / true gmin |
| ideal 2.0 Mohm | true gmin / dynamic | fails / true gmin | dynamic / dynamic |
| kit: 12 res_high_po w=0.35 l=92.6 (1.03 Mohm), NMOS w=1 l=0.5 on pdib to vss | source / dynamic | fails / true gmin | dynamic / dynamic |
| the same at l=74.1 (-20%) | source / dynamic | fails / true gmin | dynamic / true gmin |
| the same at l=111.1 (+20%) | source / dynamic | fails / true gmin | dynamic / dynamic |
| kit, switch gate on vdd | | fails / true gmin | |
| kit, 6 units (0.52 Mohm) | source / dynamic | fails / true gmin | dynamic / dynamic |

E is blocks 1 to 3 extracted, S schematic. Cause: the ideal resistor's pass was the solver's margin; the
kit resistor, at any length tried, leaves extracted ss_cold without a point. Not kept: pb_casbias
unchanged. It would also have cost 0.65 to 1 uA of supply current and moved vcp.

**Attempt 3, a bounded gain in the guard's loop (pb_guard).** XMk's source on a res_high_po w=0.35 l=50
(about 47 kohm) to vss, so the corrective's transconductance is at most about 1/R: tt extracted true
gmin, tt schematic dynamic gmin, ff_hot both converge; ss_cold fails, extracted and schematic. A floor
of 20 nA on the guard's copy diode (an ideal sink on icopy, scratch only) fails at ss_cold too, so no
device was drawn for it. Not kept: pb_guard unchanged.

Also tried in scratch, none a cure: an ideal 1, 10 or 100 nA sink on pg (ss_cold fails); an ideal 1 uA
sink on vcp (ss_cold converges by true gmin, E and S; not a current a design would spend); the start-up
device XPST at w=4 (fails); pb_thr's res_xhigh_po string replaced by an ideal 3.9 Mohm (ss_cold fails on
both, and tt and ff_hot extracted fail too).

### State

V1 stays open. No cure holds at ss_cold; the circuit of blocks 1 to 7 is unchanged, so ramp_fast, psrr,
leak, fvf_step, wake and loopbreak_schematic were not rerun. No nodeset tried gives the ss_cold point
without the transient fallback; a source holding pg (or icopy, or ithr) at its value does, by dynamic
gmin, at ss_cold on both netlists.
