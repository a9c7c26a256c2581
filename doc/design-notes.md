# pucker-bias: design notes

Each design failure met while building the macro, with its cause and its fix. Figures come from the
schematic (hand-written SPICE in spice/), simulated in ngspice 45 with the kit's models at the locked
corners tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, res and cap high) and ff_hot (ff, 1.95 V, 125 C,
res and cap low), unless a note says otherwise. Block-level runs were design-time decks (not kept in the
repository); the macro's figures come from the benches in benches/ and are named in README.md.

## pb_core

**Standard-threshold PMOS leaves no headroom at ss_cold.** The plain pfet_01v8 needs Vsg of 1.29 V at
ss, -40 C for 1 uA per square (W=20, L=2, Vds 0.6 V), so a cascoded PMOS mirror over a cascoded NMOS
stack cannot fit in 1.7 V. Fix: the core's PMOS (and every copy of pg) is pfet_01v8_lvt: 0.85 V at the
same point, 0.67 V at tt, 0.44 V at ff_hot.

**The trim step is smaller than one resistor's heads.** The ladder's step is 2.5% of R, about 255 ohm,
but each separate res_high_po device carries its heads (about 720 ohm at w=0.35, 220 ohm at w=1.41), so
one step cannot be one device. Fix: 21 equal units of about 1.0 kohm (w=1.41, l=2.6, heads included),
each step a series or parallel group of units (bit 0: four in parallel; bit 1: two in parallel; bit 2:
one; bit 3: two in series; the fixed 33 steps: eight in series plus four in parallel). All segments are
the same device, so they track in process and temperature and the ladder is monotonic by construction.
At tt the core current runs 4.21 uA (code 0) to 6.44 uA (code 15) around 5.16 uA (code 8), steps of 2.3%
to 3.4% (design-time deck, core alone, icopy held at vdd-0.7 V).

**A resistor self-bias cannot suit a PMOS cascode over the whole temperature range.** The cascode gate
pcg is I*Rbp below pg. I*Rbp is PTAT (1.75 times larger at ff_hot than at ss_cold, since I is PTAT and
Rbp tracks R), while the lvt cascode's threshold falls with temperature. The first cut (Mpc W=2 L=1,
Rbp 47 kohm) left Mp1 0.03 V short of saturation at tt and Mpc2 0.08 V into triode at ff_hot. Fix: wide
cascodes (W/L 16), so their Vdsat is small, and Rbp about 37 kohm: Mp1 and Mp2 then have 0.09 to 0.11 V
above Vdsat at all three corners and Mpc2 sits at the edge of saturation (-0.03 V) at ff_hot only. This
window stays narrow; a cascode bias that follows a threshold rather than I*R is the next step if the
crossings show a problem.

**The core alone rejected the supply by only 38 dB at ss_cold.** With the supply split into separate
sources for Mp1, Mp2 and the cascodes' wells, an .ac run showed each of Mp1's and Mp2's supplies moving
the core current tenfold (relative), in opposite directions: the loop multiplies any imbalance of the
mirror. What is left is the imbalance: Mpc1's drain (ncg) is fixed to vss while Mpc2's (pg) follows vdd,
so the part of vdd that Mpc1 lets through to Mp1's drain changes Mp1 but not Mp2. Longer trim switches,
the icopy device and the NMOS cascodes were ruled out the same way. Fix: Mpc at L=3 (W=48) for gm*ro:
the core alone goes from 41.8 / 38.4 / 50.2 dB to 47.8 / 44.2 / 70.5 dB (tt / ss_cold / ff_hot, DC, code
8). M1 and M2 at L=4 would add 3 dB at ss_cold but lose 20 dB at ff_hot; not taken.

**The NMOS side's cascode bias and the icopy copy were measured wrongly at first.** The design-time deck
took the core branch current as (I(vdd) - I(icopy))/2, but icopy is not drawn from the core's vdd: the
branch current was 0.75 uA higher than it read, and the first macro gave 11.53 uA outputs at tt. Fix: the
unit resistor went from l=2.6 to l=3.1 um; the macro then gives 10.07 uA (bench ramp_fast, tt).

## pb_thr and pb_guard

Block-level figures of the first cut (design-time decks around pb_thr joined to pb_guard, icopy pulled
by an ideal sink at each code's value, kick held by a source; schematic, with pb_thr's bodies at 54.75 um
and the resistor's coefficient applied by scaling its length). pb_thr's bodies are now 56.2 um, which
lowers ithr by about 2.4% at every corner (pb_thr layout, below); the guard's own figures on the drawn
block are under pb_guard layout.

| figure | tt | ss_cold | ff_hot | ss_cold, R x1.18 | ff_hot, R x0.80 |
|---|---|---|---|---|---|
| ithr (uA); band 0.35 to 0.68 simulated, 0.30 to 0.86 with tc | 0.479 | 0.361 | 0.660 | 0.309 | 0.812 |
| switch-over icopy (uA), up and down sweeps alike | 0.368 | 0.278 | 0.508 | 0.238 | 0.628 |
| icopy at code 0 over switch-over (need >= 2, >= 1.5 with tc) | 2.83 | 2.52 | 2.86 | 2.95 | 2.31 |
| V(a), normal, codes 0 / 8 / 15 (V) | .147/.139/.131 | .131/.119/.111 | .176/.165/.150 | .123/.110/.103 | .195/.185/.169 |
| V(a), rescue (V) | 0.188 | 0.162 | 0.228 | 0.159 | 0.238 |
| corrective gate: normal / rescue | 8 nV / vdd | 6 nV / vdd | 70 nV / vdd | | |
| corrective on-current, kick at 0.9 V / vdd-0.5 V (uA) | 16.8 / 17.5 | 18.1 / 18.3 | 14.6 / 16.3 | | |

ithr over icopy at the switch-over is 1.30 at every corner: the threshold side wins below 0.77 x ithr.
The corrective's gate-source voltage in normal operation is the inverter's low output, nanovolts.

**ithr sat at the band's upper edge.** The first string (8 x 53 um of res_xhigh_po) gave 0.680 uA at
ff_hot; the spread from ss_cold to ff_hot is 1.83:1 inside a band of 1.94:1, so the centring is tight.
Fix: 8 x 54.75 um. A wider diode did not narrow the spread.

**Node A sat too low.** The first replica (a regular-Vt diode on a self-cascode) put A at 0.05 to 0.09 V
at ss_cold: every weak-inversion offset scales with temperature. Fix: low-Vt followers against a
regular-Vt replica diode (L=10) to vss; the threshold step between the two flavours barely moves with
corner, giving A at 0.11 to 0.23 V.

**The follower loops overshot 43%.** A capacitor from the follower's input node to vss fixed the normal
state but took the rescue state to 22% at ff_hot: the losing follower, in triode, hangs its input node's
capacitance on node A. Fix: a MIM capacitor (16 x 16 um) across each shunt (Miller), which the loser
barely charges; smaller shunts (2/2). Overshoot is now 5.9 to 6.4% (bench fvf_step, macro).

**The thr and guard operating point from a cold start often needed gmin stepping** (ngspice's .op, normal
state, about a third of the cases at block level). The point it reached was the right one. It matters
only to the project's own measurements, which refuse a log with gmin stepping: the loop-break driver
and the trim search start their transients from rest or with more Newton iterations (itl1 500).

### pb_thr layout

pb_thr takes the guard's threshold from the supply, so it stays alive when the core is dead:
ithr = (vdd - Vgs(Md)) / Rx, with Rx eight series bodies of res_xhigh_po at w=0.35 (the narrowest fixed
width, most ohms per um), about 3.3 Mohm at the typical sheet resistance. Md is low-Vt in weak inversion
(W/L 2.5), which keeps its Vgs low and its spread small, so that vdd - Vgs, and with it ithr, spreads
least over the corners; L=8 is for matching with Mo. Mo is a 1:1 copy, the lowest block current for a
given ithr. Its drain, the ithr pin, sits on the guard's PMOS diode 0.30 to 0.70 V below vdd, where Md
sits at 0.34 to 0.47 V, so Mo carries 12 to 16% more than the resistor branch.

| figure (bench thr_ithr, extracted) | tt | ss_cold | ff_hot |
|---|---|---|---|
| ithr (uA); row ithr_band 0.35 to 0.68 | 0.481 | 0.360 | 0.664 |
| Vgs of Md, node nd (V) | 0.413 | 0.474 | 0.342 |
| vdd - V(ithr) (V) | 0.516 | 0.700 | 0.297 |
| block current from vdd, resistor branch plus ithr (uA); budget 2 | 0.90 | 0.68 | 1.24 |

The schematic gives the same ithr within 0.04% (0.481, 0.360, 0.664 uA).

The layout (`layout/pb_thr.tcl`, 1,099 um2 against 4,000) is two groups in one column. The resistor
array is the kit's res_xhigh_po_0p35 generator with ten bodies side by side in one guard ring. Bodies 1
to 8 are the string, joined alternately at the two ends on metal1. Bodies 0 and 9 are dummies with both
ends on the guard ring (vss), so LVS drops them as shorted. Md and Mo are one nfet_01v8_lvt row of eight
fingers (w=5, l=8) with shared sources. Its four drain strips run Md, Mo, Mo, Md, a common centroid. Two
fingers share each drain strip, so a pair of fingers is the finest interleave that a shared-diffusion
row allows. The gates are contacted at the top only and joined by one metal1 bar, which Md's drains
reach directly (the diode). The sources tie to the guard ring in local interconnect at the bottom, and
Mo's two drains join under the row on metal1 and leave as ithr. The two guard rings overlap and are
labelled vss. Ports vdd, vss and ithr are labelled on metal1 in the subcircuit's order, and nd is
labelled too.

Extracted capacitance (`signoff extract`, parasitics "c"): ithr 1.6 fF to vss, 2.6 fF to nd, none to
vdd; vdd 0.7 fF to vss; nd 26 fF to vss.

With pb_thr extracted in `signoff/pucker_bias.toml` and the other blocks on their schematics, the
macro's start-up and loop-break are unchanged against the all-schematic runs (code 8 unless stated):

| bench, figure | netlist of pb_thr | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ramp_fast, settle_us | extracted | 5.90 | 6.30 | 3.96 |
| ramp_fast, settle_us | schematic | 5.89 | 6.28 | 3.86 |
| ramp_fast, outputs (uA) | either | 10.074 to 10.075 | 7.360 to 7.361 | 14.573 to 14.574 |
| loopbreak, crossings and stable, codes 0, 8, 15 | either | 1 and 1 | 1 and 1 | 1 and 1 |
| loopbreak, crossing pg at code 8 (V) | either | 1.0352 | 0.8174 | 1.3077 |

**ithr sat just over the band at ff_hot.** With 8 x 54.75 um, bench thr_ithr on the schematic gave
0.493, 0.369 and 0.680 uA (tt, ss_cold, ff_hot): 0.6802 at ff_hot is over the row's 0.68, where the
first cut's design-time deck had given 0.660. Fix: 8 x 56.2 um, which centres the simulated pair in log
terms and leaves 2.4 to 2.8% to each end (table above).

**A plain corner parameter does not reach res_xhigh_po.** The kit's parameter file defines the sheet
resistance with a random term:

```
.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
```

A corner with `params = {sw_sky130_fd_pr__res_xhigh_po_rs = 2714}` puts `.param ...=2714` after it in
the run's deck, and ngspice 45 keeps the kit's definition: ithr did not move in the fifth digit, on the
schematic or extracted, at ss_cold (2714) or ff_hot (1360). One-resistor decks show the cause. A later
plain `.param` loses to an earlier one that holds a GAUSS term, and a later one that holds a GAUSS term
wins. Fix: give the value as a string in the kit's own form, random term included, which reaches both
netlists (benches/crossings.toml):

```
params = {sw_sky130_fd_pr__res_xhigh_po_rs = "{2714.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)"}
```

| bench thr_ithr, ithr (uA) | ss_cold | ss_cold, rs 2714 | ff_hot | ff_hot, rs 1360 |
|---|---|---|---|---|
| schematic | 0.3600 | 0.3084 | 0.6640 | 0.8151 |
| extracted | 0.3598 | 0.3083 | 0.6642 | 0.8154 |
| plain numeric parameter, either netlist | | 0.360 (no change) | | 0.664 (no change) |

ithr moves by 1/1.167 and 1/0.815 against the plain corner (sheet resistance 1.18x and 0.80x; the heads
and Md's Vgs do not scale). The band with the coefficient applied, 0.30 to 0.86 uA, holds, with 0.308 uA
at its low end and 0.815 uA at its high end. These runs are `signoff sim` of bench thr_ithr on a scratch
configuration that adds the two corners; they are not rows.

### pb_guard layout

The guard follows the corrective circuit built on a winner-take-all cell in "Multiple operating
points in a square-root domain first-order filter", Section 4.1. Two NMOS flipped voltage followers
(followers Mac and Mat, shunts Mbc and Mbt) share their low-impedance node a. The side with the larger
input current wins: its shunt carries both currents, and the losing shunt's gate falls to about V(a),
below its threshold. The copy side's input is 1 x icopy (four PMOS units off a four-unit diode) and the
threshold side's 3/4 x ithr (three units off four), so the threshold side wins below icopy = 0.75 x
ithr, a dead or nearly dead core, and the copy side wins with about 2.5 times margin at the lowest core
current (ss_cold, code 0, icopy about 0.7 uA). The PMOS unit is pfet_01v8_lvt w=2 l=4: low Vt for
headroom at 1.7 V, long L for copy accuracy over 0.9 V of drain swing. The icopy diode's four units
carry 0.7 to 2.3 uA at a Vsg of 0.45 V (ff_hot) to 0.8 V (ss_cold), which leaves at least 0.9 V for the
core's NMOS copy.

The follower gates vb come from a vss-referred replica, a regular-Vt diode (W/L 0.1) fed with ithr/2,
not from vdd. The followers are low-Vt, so the threshold step between the two flavours (about 0.11 V
at matched size, nearly the same at every corner) and their weak-inversion offset put node a 0.11 to
0.23 V above vss, and the losing shunt, regular-Vt, is off at every corner. A MOS capacitor of about
0.5 pF holds vb while a moves. The rail-to-rail stage compares Mh, a copy of the threshold side's
shunt (3/4 x ithr in rescue, nanoamperes in normal operation), with ithr/4 from one PMOS unit at node
h; an inverter drives the corrective gate cg to vss in normal operation and to vdd in rescue. The
corrective Mk (W/L 1/8) gives about 18 uA at ss_cold with its gate at vdd and kick at 0.9 V, against
the 5 uA needed; with its gate at vss it leaks about 20 pA at ff_hot, 5 pA of it through the channel.
Each follower loop has a MIM capacitor (16 x 16 um, about 0.53 pF) across its shunt. Unlike a
capacitor to vss, it does not hang on node a through the losing follower, which sits in triode. The
shunts are small (2/2) so that their gate capacitance stays well below it, which keeps the
non-dominant pole near gm_b/(C_a + C_sg) high.

`layout/pb_guard.tcl` places the kit's generators and draws every wire. The two PMOS rows share one
n-well inside an n-tap ring. Row A holds the icopy diode (d) and the copy side (c) in the pattern
dum d c c d d c c d dum, a common centroid. Row B holds the ithr diode (t), the threshold side (s),
the replica feed (r) and the h feed in dum t s r t s h t r s t dum; each group is mirrored about the
row's centre except the pair that one s unit shares with the h unit, which puts the s group's
centroid 0.17 of a pitch off the diode's. The dummies have gate, drain and source at vdd. Row A's gates
are contacted on top and row B's at the bottom, so both rows drain into one channel between them,
where each unit's letter picks its metal2 track (c sgc, s sgt, r vb, h h). The sources drop through one
mcon each onto the channel's tap strip, which carries no metal1, so drains cross it. The followers and
shunts sit in one row mirrored about node a (Mac, Mbc, axis, Mbt, Mat, with the shunts' drains on the
axis). The replica, its decoupling, Mh, the inverter's NMOS and Mk sit in a second row, and one p-tap
ring holds both rows. The inverter's PMOS sits at the end of row A. The two MIM capacitors sit side by
side under the pair, mirrored about the same axis, with their bottom plates joined there; their top
plates are reached on metal4. Nets leave the channels on metal3 trunks.

| figure (run) | value |
|---|---|
| cell area, budget 5,000 um2 (`signoff run signoff/pb_guard.toml`) | 2,997 um2 (68.0 x 44.1 um) |
| LVS (same run) | 30 devices and 5 ports match; the four dummies drop out, XCvb's two fingers merge into w=8 |
| extracted wiring capacitance (same run) | 259 fF |

Extracted wiring capacitance of each labelled net (`signoff extract signoff/pb_guard.toml pb_guard`,
build/extracted/pb_guard.spice; device junctions are in the device models, not here):

| net | to vss (fF) | to vdd (fF) |
|---|---|---|
| icopy | 0.4 | 14.2 |
| ithr | 0.6 | 17.6 |
| kick | 0.1 | 0 |
| sgc, sgt | 4.3, 4.5 | 2.8, 3.9 |
| a | 14.2 | 0 |
| vb | 12.7 | 2.4 |
| h, cg | 2.5, 5.3 | 2.9, 1.7 |

kick adds 0.1 fF of its own wiring to pg's 5 fF budget to vss. Besides these, a has 24 fF of
wiring to each of sgc and sgt, in parallel with the MIM capacitors.

Figures on the extracted guard (layout key in `signoff/pucker_bias.toml`, `parasitics = "c"`, the other
four blocks schematic) against the schematic, from `signoff sim ... --corner tt,ss_cold,ff_hot`:

| bench, figure | netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| guard_decide (block alone), icopy/ithr at switch-over, up / down | extracted | 0.776 / 0.767 | 0.777 / 0.768 | 0.777 / 0.768 |
| | schematic | 0.776 / 0.768 | 0.776 / 0.769 | 0.776 / 0.769 |
| guard_decide, V(a) normal / rescue (V) | both | 0.162 / 0.191 | 0.147 / 0.172 | 0.183 / 0.218 |
| fvf_step, overshoot_pct, worst state (rescue) | extracted | 9.47 | 8.89 | 9.60 |
| | schematic | 6.33 | 5.90 | 6.35 |
| leak, leak_pct | extracted | 2.27e-5 | 2.26e-5 | 2.67e-4 |
| | schematic | 2.35e-5 | 2.33e-5 | 2.69e-4 |
| release_high, settle_us | extracted | 5.48 | 5.47 | 5.05 |
| | schematic | 5.34 | 5.22 | 5.02 |
| loopbreak, crossings and stable, codes 0, 8, 15 | extracted | 1, 1 | 1, 1 | 1, 1 |
| loopbreak_schematic | schematic | 1, 1 | 1, 1 | 1, 1 |

In guard_decide, icopy rises from 0.2 to 1.6 x ithr (ithr 0.5 uA) in 1.6 ms and falls back; the gap
between up and down is the stage's lag, not hysteresis, since a sweep four times faster widened it 3.7
times. The loop-break crossings sit at the same pg as on the schematic, to the printed 0.1 mV. The corrective's
gate in normal operation is 8 nV (tt), 6 nV (ss_cold) and 71 nV (ff_hot), on both netlists.

**The extracted follower loops overshoot more.** fvf_step's rescue state goes from 6.3% to 9.5% at tt.
The MIM bottom plates put 14 fF to the substrate on node a. With only that capacitor removed from the
extracted netlist, the rescue state gives 7.1% (plain ngspice run of the bench's deck at tt). It stays
inside the 20% row, and the plates stay on a, since on sgc and sgt the same capacitance would load
the followers' high-impedance inputs.

**Metal3 came too close to the MIM capacitors.** The first route ended the sgc and sgt trunks 0.4 um
above the bottom plates; the kit's rules want 1.34 um from a capacitor to unrelated metal3 (capm.11)
and 1.2 um from a bottom plate (capm.2b_a). Fix: the trunks end 1.6 um above the plates and reach the
top plates on metal4.

**A failed script left the previous GDS in place.** A Tcl error stopped the script before it wrote,
Magic still exited 0, and `make layout` passed on the old build/layout/pb_guard.gds. Fix: the script
deletes its GDS first, so a failed run leaves none and the Makefile's size test stops the build.

**A planted schematic fault of the guard no longer reaches the extracted rows.** With the layout key
set, `loopbreak` simulates the guard extracted from the GDS, so the schematic slip
corrective_pmos_to_vdd leaves it at one crossing (tt, run in a patched copy). The schematic loop-break
sees it: 3 crossings, 2 stable, at tt. Fix: the fault entry names the row on the schematic loop-break,
one_crossing_schematic, since the slip is in the schematic.

## pb_casbias and pb_mirrors

**The PMOS mismatch coefficient was the wrong flavour's.** The architecture sized the source outputs
with 5.9 mV*um, the standard-threshold PMOS's; the kit gives pfet_01v8_lvt 10.89 mV*um
(models_global.spice). Four parallel units (80 um2) gave a sigma of 1.02% at block level. Fix: each
source output is 16 units (8 parallel strings of 2 in series, the same W/L as four units, 320 um2):
0.47% in the macro (bench mismatch, 30 seeds).

**The PMOS mains sat in their knee.** With 0.05 to 0.17 V above Vdsat the lvt L=4 unit loses 15 to 60% of
its current per volt, and the mirrors' own DC rejection was 45 to 48 dB. Fix: the vcp stack uses a
standard-threshold PMOS over an lvt one, holding the mains 0.21 to 0.25 V above Vdsat at every corner.

**A large PMOS output cascode killed the high-frequency rejection.** W=80 L=4 took 10 MHz rejection to
4 dB: its drain junction to the n-well (vdd) sits on the output pin. Fix: W=30 L=1.5.

**The sinks lost 1.4% at the 0.45 V compliance end at ff_hot.** Fix: NMOS unit W=3.5 L=5 (gm/Id 7.7) and
longer replica devices: 0.67%.

**Supply rejection at 1 MHz fell to 25.6 dB at ss_cold at trim code 15** (the project's own row), set by
the source outputs. Fix: six pg decoupling capacitors instead of four (27.7 dB, bench psrr).

## Loop-break driver

**Under the sign-off command's ngspice settings the .dc sweep did not follow one branch.** The command
runs ngspice with ngbehavior=hsa, under which every .dc point is solved as a fresh operating point: the
sweep needed gmin stepping at most of its 3600 points, ran for minutes a code, and the log check refused
it. Fix: the sweep is a quasi-static transient from rest (supply up with pg at 0 V, then 0.1 s a 1 mV
step up to vdd and back), read back on the step grid with linearize; pg's displacement current is
about 0.15 pA against the 10 pA floor. About 6 s a code.

**A guard that oscillates ran the sweep for ever.** With the planted slip kick_on_icopy the guard
oscillates at ss_cold and the transient took microsecond steps for hours of simulated time. Fix: each
run stops after five times its least number of timepoints (ngspice `stop after`), which the log check
reports.

**The sweep stopped at its first timepoint at ff, -40 C, 1.7 V, code 8** (crossings run, schematic):
"Timestep too small" at 1 ms on the core's NMOS gate line. From rest, the set trim pins were held at vdd
while the supply still sat at 0 V. Fix: a trim pin set high follows the supply's own ramp in both
decks, as the register's output does. The same run then gives one stable crossing at codes 0, 8 and 15.

