# pucker-bias: design notes

Each design failure met while building the macro, with its cause and its fix. Figures come from the
schematic (hand-written SPICE in spice/), simulated in ngspice 45 with the kit's models at the locked
corners tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, res and cap high) and ff_hot (ff, 1.95 V, 125 C,
res and cap low), unless a note says otherwise. Block-level runs were design-time decks (not kept in the
repository); the macro's figures come from the benches in benches/ and are named in README.md.

## pb_core

### Design

The core is a beta multiplier: I = dVgs/R with dVgs = Vgs(M1) - Vgs(M2), where M2 is four copies of M1
(K = 4) in weak inversion and M1 is in moderate inversion, so I follows n*UT*ln(K)/R plus M1's share and
is PTAT. The PMOS mirror (Mp1, Mp2, two pg units a side) copies branch 2's current into branch 1; pg, the
drain of Mpc2, is the PMOS gate line and the node the loop-break driver holds. icopy is a quarter copy
of M1 for the guard. The dead state (pg at vdd) is a solution of this block alone; pb_guard removes it.

The pg unit is pfet_01v8_lvt w=7.5 l=4. Every copy of pg in pb_casbias and pb_mirrors is built from it,
so the whole pg family has one current density.

The ladder R is 21 equal res_high_po units (w=1.41 l=3.1, about 1.0 kohm each with heads) with NMOS
switches across the binary segments at its low end:

    R(code) = 33*dR + (bit3 ? Ron : 8*dR) + (bit2 ? Ron : 4*dR) + (bit1 ? Ron : 2*dR) + (bit0 ? Ron : dR)

with dR = a quarter unit, so code 8 is nominal (40*dR), code 0 is +20% and code 15 is -17.5%.

The cascodes are biased from replicas, not from self-bias resistors in the branches:

| node | made by | sets |
|---|---|---|
| pcg | Mrp1 (triode, gate pcg) over Mrp2 (a quarter copy of Mpc, diode), sunk by a quarter copy of the nmos replica | Vsd(Mp1) = Vsd(Mp2) = Vsd(Mrp1), tracking Mp's Vdsat with code and corner |
| pdg | Mf, an lvt follower from pcg with its body on its source, sunk by Mfs (gate ncg) | gate of Mpd1, the second pmos cascode of branch 1 |
| ncg | Mrn2 (a quarter copy of M1, diode) on the replica ladder rn, fed by a quarter pg copy (Mrqa, Mrqb) | Vds(M1) about Vds(rn); ncg stays above ng at any current |
| ndg | Rn2 (140 kohm) above ncg in the same branch | gate of Mnd2, the second nmos cascode of branch 2 |

The replica ladder under Mrn2 repeats the main ladder's pattern in w=0.35 l=5 units with its own
switches on the same trim bits, so I*R_b(code) is a fixed multiple of I*R(code), code-independent and
PTAT. The block draws 13.5 uA from vdd at tt (2 x 5.15 uA branches, 2 x 1.29 uA replicas, 0.7 uA
follower; icopy comes from the guard), 19.7 uA at ff_hot (bench core_branch, extracted, `signoff run
signoff/pb_core.toml`).

### Failures and fixes

**The block drew 20.8 uA at ff_hot against its 20 uA budget** (bench core_branch, extracted and
schematic alike): the replica branches and the pdg follower came with the rejection fix, and the
follower's sink Mfs (w=1 l=4, gate on ncg) alone took 2.1 uA there. Fix: Mfs at l=8, about 1 uA at
ff_hot; the block draws 19.7 uA at ff_hot and 13.5 uA at tt (extracted), and grows from 7,269 to 7,680
um2.

**Standard-threshold PMOS leaves no headroom at ss_cold.** The plain pfet_01v8 needs Vsg of 1.29 V at
ss, -40 C for 1 uA per square (W=20, L=2, Vds 0.6 V), so a cascoded PMOS mirror over a cascoded NMOS
stack cannot fit in 1.7 V. Fix: the core's PMOS (and every copy of pg) is pfet_01v8_lvt: 0.85 V at the
same point, 0.67 V at tt, 0.44 V at ff_hot.

**The trim step is smaller than one resistor's heads.** The ladder's step is 2.5% of R, about 255 ohm,
but each separate res_high_po device carries its heads (about 720 ohm at w=0.35, 220 ohm at w=1.41), so
one step cannot be one device. Fix: 21 equal units of about 1.0 kohm, each step a series or parallel
group of units (bit 0: four in parallel; bit 1: two in parallel; bit 2: one; bit 3: two in series; the
fixed 33 steps: eight in series plus four in parallel). All segments are the same device, so they track
in process and temperature and the ladder is monotonic by construction.

**The NMOS side's cascode bias and the icopy copy were measured wrongly at first.** The design-time deck
took the core branch current as (I(vdd) - I(icopy))/2, but icopy is not drawn from the core's vdd: the
branch current was 0.75 uA higher than it read, and the first macro gave 11.53 uA outputs at tt. Fix: the
unit resistor went from l=2.6 to l=3.1 um; the macro then gave 10.07 uA (bench ramp_fast, tt). The
replica branches now also draw from the core's vdd, so the branch current is M1's drain current
(bench core_alone), not a share of the supply current.

**The first cut moved its current by up to 1.4%/V of supply** (bench core_alone on the first-cut
netlist, schematic; the budget is 0.2%/V at every code, corner and crossing). Three causes, found with
operating points at vdd and vdd + 10 mV and with the supply split by device (design-time decks):

- Mp2 and Mpc2 share exactly Vsg(Mp), and the self-bias Rbp took I*Rbp = 0.23, 0.29 and 0.36 V at codes
  0, 8 and 15 (ff, res low, 125 C, 1.7 V): Mpc2 went from 34 mV above its Vdsat to 45 mV into triode and
  Mp1, Mp2 sat 50 to 110 mV above theirs, in the knee (gds/Id 20 to 35%/V).
- Mpc1's drain (the NMOS diode) is vss-referred while Mpc2's (pg) follows vdd: Mp1's drain moved 5 to
  9 mV/V more than Mp2's, and the loop multiplies a mirror imbalance about twofold. Mnc2's drain follows
  vdd in the same way and moved M2's drain 6 mV/V with M2 80 mV above its Vdsat at ss_cold
  (gds/Id 130%/V).
- The trim switches' on-resistance follows vdd through their gate drive: 0.16%/V at code 15 with
  W=160 (ff, res low, 125 C, 1.7 V).

Fix, in four steps, each kept only when the core-alone slope fell at every corner and code:

1. Cascode gates from replicas at the branch's density instead of Rbp and Rbn. Trimming Rbp and Rbn with
   R was the other choice, but their switches would float at 0.6 to 1.0 V with a 1.7 V gate and hang
   on pg (design review, U4), and a resistor drop is PTAT while the lvt cascode's threshold falls with temperature.
   The cascodes became W/L 128 (Mpc) so that their Vdsat is the least part of Vsg(Mp).
2. A second cascode where the drain is referred to the wrong rail: Mpd1 under Mpc1 (gate pdg, vdd-
   referred) and Mnd2 over Mnc2 (gate ndg, vss-referred). The follower that makes pdg has its body on
   its source: with the body at vss its gain is about 0.86, Mpc1's drain then moved 130 mV/V and the
   slope at ss_cold was 0.16%/V instead of 0.06%/V. This needs an isolated p-well (deep n-well) for Mf
   in the layout.
3. The NMOS replica ladder trimmed with R. With a triode device in its place, M1's drain voltage
   followed the current and mobility (0.12 V at ss_cold, code 0, to 0.38 V at ss, res low, 125 C, code
   15), which cost either M2's knee cold or Mnc1's room hot.
4. Trim switches W=400 (about 2.5 ohm each hot). W=640 gave 0.14%/V at code 15 but their gate
   capacitance, driven by the trim pins from vdd, injects into the open segments below: 1 MHz rejection
   at code 8 fell to 23.4 dB (ss_cold). W=160 gives 30.0 dB there but 0.31%/V at code 15 hot.

**The replica cascode bias created a second stable state.** The first replica fed ncg from a pg copy and
derived it from an lvt copy of the cascode; at low current ncg fell 0.11 V below ng, the NMOS cascodes
starved branch 2, and the core's own curve crossed zero at 2.5 uA output, above the guard's threshold
(bench loopbreak_schematic, tt, res low, 125 C, 1.7 V, code 15: three crossings). Fix: Mrn2 is a copy of
M1 (standard Vt, M1's density), so ncg = Vgs(M1) + I*R_b stays above ng at every current; the returned
current then stays positive (1.7 uA at pg = 1.22 V) up to where the guard takes over.

**ng could float high and fool the guard.** With pg near vdd the ncg replica has no current, Mnc1 is off
and nothing holds ng; a DC solution sat at ng = 1.6 V with icopy large and the guard idle (ss, 125 C,
1.7 V, code 0). Fix: the clamp Mcl (diode from ng to ncg), off in operation.

**pdg stayed high after power-up.** At ss_cold the supply ramp left pdg at 1.44 V (the follower only pulls
up) with its sink on ng, which was still low, so Mpd1 blocked branch 1 and the guard held pg at 0.66 V
for good (ramp_fast, ss_cold). Fix: the follower's sink Mfs is gated by ncg, which the pg copy brings up
as soon as the guard pulls pg down. ramp_fast then settles in 7.3 us at ss_cold.

**The new core was worse at 1 MHz.** With the path unchanged, the new core gave 25.8 dB at code 0,
ss_cold, against 27.4 dB for the first cut. The core injects about 140 nA/V into pg at 1 MHz (pg held to
vdd, design-time deck), about half of it through Mpd1's drain junction on ng and Mnd2 on pg. Fix: Mpd1
and Mnd2 small (W=24 L=1, W=10 L=1), NMOS cascodes W=20 L=2 (106 nA/V), and two more pg capacitors in
pb_mirrors.

### Figures

Core alone (bench core_alone, schematic): supply slope, worst of codes 0, 8 and 15, and the smallest of
the four margins Vds - Vdsat of Mp1, Mp2, Mpc1, Mpc2, first cut and now. The last six columns are the
hot 1.7 V crossings and the other crossings of the architecture (scratch configuration, same benches).

| corner | first cut %/V | now %/V | first cut mV | now mV |
|---|---|---|---|---|
| tt | 0.73 | 0.067 | 54 | 79 |
| ss_cold | 1.23 | 0.092 | 54 | 69 |
| ff_hot | 0.43 | 0.053 | -45 | 66 |
| ff, res low, 125 C, 1.7 V | 1.37 | 0.102 | -45 | 67 |
| ss, res low, 125 C, 1.7 V | 1.16 | 0.130 | 57 | 89 |
| ss, res high, 125 C, 1.7 V | 0.58 | 0.094 | 69 | 87 |
| tt, res low, 125 C, 1.7 V | 1.20 | 0.114 | 47 | 85 |
| tt, res high, 125 C, 1.7 V | 0.52 | 0.079 | 39 | 84 |
| ss, 125 C, 1.7 V | 0.71 | 0.107 | 64 | 88 |
| tt, res high (1.8 V, 27 C) | 0.73 | 0.056 | 58 | 79 |
| tt, res low (1.8 V, 27 C) | 0.76 | 0.071 | 48 | 79 |
| ff, -40 C, 1.7 V | 0.98 | 0.062 | 45 | 62 |
| ff, res high, -40 C, 1.95 V | 0.90 | 0.045 | 49 | 63 |

Margins at ff, res low, 125 C, 1.7 V (bench core_alone, schematic), Vds - Vdsat in mV:

| code | Mp1 | Mp2 | Mpc1 | Mpc2 |
|---|---|---|---|---|
| 0, first cut | 54 | 49 | 371 | 34 |
| 8, first cut | 85 | 77 | 230 | 1 |
| 15, first cut | 125 | 114 | 53 | -45 |
| 0 | 82 | 80 | 178 | 66 |
| 8 | 84 | 82 | 176 | 69 |
| 15 | 87 | 84 | 173 | 72 |

Mp1 and Mp2 keep 69 to 72 mV at ss_cold and 79 to 82 mV at tt. Mp's margin is bounded by Vsg(Mp) -
Vdsat(Mp) - Vdsat(Mpc), about 150 mV at ff, res low, 125 C, 1.7 V, which the replica splits evenly.

The layout estimate from device areas is about 3,600 um2 of gates and diffusions and 500 um2 of
resistors with heads, about 7,000 um2 drawn with wells, taps and the deep n-well of Mf: inside 8,000 um2
but with little room.

### pb_core layout

`layout/pb_core.tcl` places the kit's generators in rows; sizes and counts are variables at its top,
the ladders' order and the switches are lists, and each row is placed by one procedure. Area 7,680 um2
against a budget of 8,000 (`signoff run signoff/pb_core.toml`: DRC clean in KLayout and Magic, LVS
match of 80 devices and 8 ports).

| part | devices | arrangement |
|---|---|---|
| PMOS row (one n-well) | Mrp2, Mpc2, replica and mirror column, Mpc1, Mpd1 | the mirror as two rows of two units, xb vdd xa below and xa vdd xb above (common centroid); Mrqa and Mrqb (strips vdd mq ndg) under it and Mrp1 over it in the same column; each cascode (8 fingers of 32 um) beside its side of the mirror, Mpd1 beside Mpc1 |
| channel | ng ncg ndg pcg pg | metal2 tracks in the n-well under the PMOS row; drains come down on metal1, the devices below reach them on metal3 |
| cascode row | Mrs3, Mrs2/Mrn2, Mcl, Mnc1, Mnc2, Mnd2, Mf, Mfs, Mcp | Mnc1 over the left M2 units, Mnc2 over the right ones; Mrs2 and Mrn2 one row of strips ws rn ncg; Mf in its own p-well (body on pdg): a deep n-well with the kit's n-well ring, merged into the PMOS n-well |
| NMOS row | dummy, M2a, M2b, M1, M2c, M2d, dummy | units of two 10 um fingers in three rings; each dummy shares a strip with its M2 unit and has gate, drain and source on rs |
| R ladder | 21 units, 2 dummies | one res_high_po_1p41 array of 23 bodies, each segment symmetric about the centre body (R2), fixed and switched segments alternating; dummies with both ends on the ring; 5 metal2 tracks above, 4 below |
| S0..S3 | 20 fingers each | under the R ladder, one metal3 drop a net to its track; gates contacted on both sides |
| Rb ladder, SB0..SB3 | 21 units, 2 dummies; 2 fingers each | the R ladder's pattern and wiring in res_high_po_0p35, at the left, its switches under it |
| Rn2a..Rn2d | 4 bodies | one array at the right side, joined alternately below and above; ndg and ncg up to the channel |

The trim pins are metal2 tracks along the bottom that join each S and SB gate of a bit; a metal2 line
over the switch rings and two metal3 lines (left and right) tie every substrate ring to vss. pg leaves
the n-well only for Mnd2's drain. Ports are labelled on metal in the subcircuit's order; ng, ncg, pcg
and ndg are labelled too.

How the schematic's devices are drawn (nothing in `spice/pb_core.spice` was changed for LVS): M1 and the
M2 units as two fingers of w=10, as Mnc1 and Mnc2 are written; every other device with the schematic's
nf. The schematic's w=20 single-finger M1 and M2 simulate within 0.1% of the drawn fingers (bench psrr,
ss_cold, pb_core extracted alone: 7.274 against 7.269 uA, DC rejection at code 15 50.5 dB either way).

Extracted capacitance (`signoff extract`, parasitics "c", build/extracted/pb_core.spice), fF:

| net | to vss | to vdd | total |
|---|---|---|---|
| pg | 0.26 | 18.88 | 59.56 |
| pcg | 5.31 | 22.22 | 126.1 |
| ncg | 10.28 | 1.12 | 26.1 |
| ng | 12.74 | 3.61 | 42.7 |
| ndg | 2.81 | 2.40 | 16.7 |
| icopy | 0.75 | 0 | 1.11 |
| trim0 / trim1 / trim2 / trim3 | 18.4 / 6.9 / 6.8 / 8.9 | 0 | 27 to 31 |
| vdd | 312 | | 407 |

pg to vss with pb_top's route estimate (2 fF) is 2.26 fF against the 5 fF budget (U4). pg's largest
coupling is to pcg, 23 fF (Mpc2's drain strips beside its gates, and the adjacent channel tracks).

Core alone (bench core_branch, trim code 8; the figure is four times icopy, since only the ports reach
the extracted block, and core_alone's device probes do not exist there). The schematic's M1 drain
current (bench core_alone) is 5.155, 3.758 and 7.523 uA.

| figure | netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| core branch, 4 x icopy (uA); row core_branch 3.5 to 8.5 | extracted | 5.261 | 3.674 | 7.969 |
| core branch, 4 x icopy (uA) | schematic | 5.214 | 3.606 | 7.955 |
| core supply current (uA), Mfs l=4 | extracted and schematic | 14.20 | 10.28 | 20.76 |
| core supply current (uA), Mfs l=8 | extracted | 13.54 | 9.87 | 19.69 |

Macro with pb_core, pb_thr and pb_guard extracted (`signoff sim signoff/pucker_bias.toml BENCH`)
against every block on its schematic (`--schematic`), code 8 unless stated:

| bench, figure | netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| psrr, DC / 1 MHz / 10 MHz (dB) | extracted | 56.73 / 31.11 / 14.79 | 50.58 / 28.37 / 12.20 | 61.72 / 33.77 / 17.61 |
| psrr, DC / 1 MHz / 10 MHz (dB) | schematic | 56.73 / 31.02 / 14.67 | 50.64 / 28.34 / 12.09 | 61.73 / 33.62 / 17.48 |
| psrr, code 0, DC / 1 MHz (dB) | extracted | 55.67 / 30.32 | 49.14 / 26.64 | 58.81 / 33.62 |
| psrr, code 0, DC / 1 MHz (dB) | schematic | 55.66 / 31.37 | 49.10 / 27.77 | 58.83 / 34.70 |
| psrr, code 15, DC / 1 MHz (dB) | extracted | 55.32 / 33.27 | 45.97 / 29.70 | 58.42 / 36.31 |
| psrr, code 15, DC / 1 MHz (dB) | schematic | 55.32 / 34.34 | 50.47 / 30.74 | 58.43 / 37.42 |
| ramp_fast, settle_us | extracted | 7.09 | no figure | 5.79 |
| ramp_fast, settle_us | schematic | 6.93 | 7.40 | 5.68 |
| ramp_fast, outputs (uA) | extracted | 9.976 to 9.978 | 7.274 to 7.276 | 14.428 to 14.430 |
| ramp_fast, outputs (uA) | schematic | 9.973 to 9.975 | 7.269 to 7.272 | 14.428 to 14.430 |
| loopbreak, crossings and stable, codes 0, 8, 15 | either | 1 and 1 | 1 and 1 | 1 and 1 |
| loopbreak, crossing pg at code 8 (V) | extracted / schematic | 1.0888 / 1.0888 | 0.8527 / 0.8528 | 1.3874 / 1.3874 |

The drawn core costs about 1.1 dB of 1 MHz rejection at codes 0 and 15 and none at code 8 (pb_core
extracted alone gives the same);
code 0 at ss_cold keeps 0.64 dB over the project's 26 dB row. Two figures at ss_cold depend on
ngspice's operating point rather than on the layout. psrr's .op at ss_cold fails gmin and source
stepping on the schematic too, and ngspice then takes a transient operating point: with the three drawn
blocks extracted, code 15 reads 46.0 dB at DC, against 50.5 dB with pb_core alone extracted or none.
ramp_fast's .op reference at ss_cold landed on a false point (sinks near 0, sources -36.6 uA) whenever
two of the three drawn blocks were extracted, so settle_us was not printed; the transient itself ended
on the right outputs. Cause: the .op failed gmin and source stepping, and ngspice's transient-op
fallback solves the sources at their t = 0 value, which for a ramped supply is 0 V. Fix: the ramp
benches (ramp_fast, ramp_slow, ramp_code) hold the supply at its DC value for the operating point and
set the ramp with `alter @vsup[pwl]` after it; the fallback then solves at full supply and lands on the
A point (7.274 uA at ss_cold, extracted, against 7.274 uA at the run's end), and ramp_fast settles in
7.44 us there.

**Rings of unequal height that share a strip break licon spacing.** The generators' contact rows along a
shared strip line up only when the two rings have the same extent: Mrp2 beside Mpc2, the mirror column
beside the cascodes and Rbn's ring on the cascodes' gave 135 to 273 licon.2 errors. Fix: such rings
stand 0.3 um apart, joined in li; only equal neighbours (the NMOS row's three rings, the switch rows)
share strips.

**The deep n-well of Mf was too close to the PMOS n-well** (nwell.7, 4.5 um, where only part of its
ring met the n-well above). Fix: the deep n-well's ring merged with the PMOS n-well along its whole
width.

**A source strip of Mrp2 was left floating**, the rp line stopping short of it, and LVS saw Mrp2 split
in two; and M1's sources reached vss only through the substrate until the cascode row's rings had a
metal path to the vss line. Fix: the line spans every strip it serves; the rings tied on metal2.

**The switches' gate strap and via pads.** The metal1 strap that joins a switch's two gate bars sat
0.12 um from the via pad on the outer strip (met1.2), and via1 and via2 pads on 0.3 um lines left
0.11 um notches (met2.2). Fix: the strap 0.05 um further out; switch lines and ladder tracks as wide as
the via2 pad.

**pg picked up capacitance to vss inside the n-well.** Magic gives a wire over an n-well a fringe to the
substrate beyond the well's edge several micrometres away: with the n-well at the rings' own margin pg
had 0.63 fF to vss in the first drawn core. Fix: the n-well reaches 2.5 um past the PMOS row (`nwm`).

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
Magic still exited 0, and `make layout` passed on the old build/layout/pb_guard.gds. Fix: `make layout`
deletes the GDS before it runs a script, so a failed run leaves none and the Makefile's size test stops
the build.

**A planted schematic fault of the guard no longer reaches the extracted rows.** With the layout key
set, `loopbreak` simulates the guard extracted from the GDS, so the schematic slip
corrective_pmos_to_vdd leaves it at one crossing (tt, run in a patched copy). The schematic loop-break
sees it: 3 crossings, 2 stable, at tt. Fix: the fault entry names the row on the schematic loop-break,
one_crossing_schematic, since the slip is in the schematic.

## pb_casbias and pb_mirrors

### Design

Sources isrc0 and isrc1 are 16 pg units each, 8 strings of 2 in series (the W/L of 4 units, twice a
core branch), cascoded on vcp. The sinks take an 8-unit pg copy (5 uA at tt) into the block's own
strong-inversion NMOS diode (unit w=3.5 l=5, gm/Id 7.7 at tt) and mirror it 1:2 into two NMOS outputs,
all cascoded on vcn. A pair's mismatch is set by the source mains and the sink mains; each matched device
has WL >= 2*(gm/Id)^2*A^2/0.0075^2 (0.75% design sigma), with A 10.89 mV*um for pfet_01v8_lvt and
3.36 mV*um for nfet_01v8 (the kit's models_global.spice).

pb_casbias makes both cascode gates from replicas of the same flavour and length as the cascodes they
bias. The vcn branch is a copy of pg (two strings of two units, half a core branch), cascoded on vcp
like the mains, into a copy of the sink cascode (lvt, l=2) over a triode device that sets the sink
mains' Vds. The vcp branch sinks an equal current from a copy of the source cascode (lvt, l=1.5) over a
triode device (w=5 l=12) that sets the source mains' Vsd. The start-up device XPST (gate vcn) pulls vcp
down while vcn is low; it is off in operation (Vsg -0.1 to -0.3 V).

Decoupling: pg to vdd (eight lvt MOS capacitors of 400 um2), ng to vss, vcp to vdd, vcn to vss. Above
pg's pole, Vsg of every copy moves by the ratio of pg's capacitance to vss against its capacitance to
vdd, so pg's decoupling is sized for 1 MHz against the current the core and the route inject.

Compliance, from the sized devices (cascode at its Vdsat, mains as set by pb_casbias, pin swept from
the 0.9 V operating point by the cascode's margin; design-time operating points at code 8):

| output | tt, 1.8 V, 27 C | 1.7 V, 125 C (ff, res low), 14.4 uA | 1.7 V, 125 C (ss, res low), 14.7 uA |
|---|---|---|---|
| isrc0, isrc1 | 0 to vdd - 0.48 V | 0 to vdd - 0.69 V | 0 to vdd - 0.65 V |
| isnk0, isnk1 | 0.44 V to vdd | 0.57 V to vdd | 0.60 V to vdd |

With the 0.1 V margins of the path budget kept, the sources reach vdd - 0.79 V at 1.7 V and 125 C. The
architecture's vdd - 0.6 V for the sources and 0.45 V for the sinks hold at tt only.

### Failures and fixes

**The PMOS mismatch coefficient was the wrong flavour's.** The architecture sized the source outputs
with 5.9 mV*um, the standard-threshold PMOS's; the kit gives pfet_01v8_lvt 10.89 mV*um. Four parallel
units (80 um2) gave a sigma of 1.02% at block level. Fix: each source output is 16 units (8 parallel
strings of 2 in series, the W/L of four units).

**A large PMOS output cascode killed the high-frequency rejection.** W=80 L=4 took 10 MHz rejection to
4 dB: its drain junction to the n-well (vdd) sits on the output pin. The same happened again at W=60
L=1.5 (1 MHz 25.0 dB, 10 MHz 7.0 dB at ss_cold, bench psrr): about 10 fF of junction and as much overlap
to vcp on the pin inject 60 nA/V each at 1 MHz. Fix: W=30 L=1.5, and the headroom found elsewhere (next
note).

**The source path had no room at 1.7 V and 125 C, and its cascode bias was of the wrong flavour (design review, T1).**
In the first cut vcp came from a standard-Vt copy over an lvt triode device; its extra Vsg gave the
mains 0.5 to 0.6 V of Vsd, and at 14.5 uA (ff, res low, 125 C, 1.7 V, code 8) the source cascode sat
48 mV into triode with the pin at 0.9 V; DC rejection there was 34.8 dB (sources). Within the 0.8 V from
the pin to vdd the main's Vdsat (0.38 V at the first cut's density) and the cascode's (0.2 V) left 0.2 V
for both margins. Fix: the pg family's W/L raised 1.5x (unit w=7.5 l=4, main Vdsat about 0.32 V), the
vcp replica made of an lvt l=1.5 copy of the cascode, and its triode device sized so that the mains sit
0.12 to 0.13 V above their Vdsat hot. The core was retuned for the new unit (pb_core).

**The bias branches followed the supply.** The vcn branch's pg copy had its drain on the vss-referred
stack, so its current moved a few %/V, and the triode devices turned that into 10 mV/V of the mains'
Vsd. Fix: the copy is cascoded on vcp (XPAC), which needed lvt NMOS cascodes to keep vcn low enough at
125 C and 1.7 V. What is left is the output cascode's own DIBL: the mains' drains move 9 to 30 mV/V.

**pb_casbias kept a dead state at ss_cold.** With the copy cascoded on vcp, vcn = 0 holds vcp high and
the copy off; the first start-up device (gate pg) turned on only while the guard pulled pg down, too
weakly at -40 C, and the outputs rested at 23 nA after a supply ramp (ramp_fast, release_high, ss_cold).
Fix: XPST gated by vcn.

**Supply rejection at 1 MHz fell to 25.6 dB at ss_cold at trim code 15** in the first cut, set by the
source outputs. Fix then: six pg capacitors instead of four (27.7 dB). With the new core, code 0 at
ss_cold needed eight (27.8 dB) and the vcp capacitor doubled (10 MHz at code 8, ss_cold, 11.9 to
12.1 dB).

### Figures

Output path at the pin's 0.9 V, code 8, 1.7 V and 125 C (design-time operating points of the macro,
schematic), Vds - Vdsat in mV; the source main's figure is its lower unit's (the upper one of each string
works in triode):

| corner | current | source main | source cascode | sink main | sink cascode |
|---|---|---|---|---|---|
| ff, res low | 14.4 uA | 130 | 113 | 118 | 330 |
| ss, res low | 14.7 uA | 131 | 154 | 136 | 300 |
| tt, res low | 14.6 uA | 130 | 136 | 126 | 316 |
| ss, res high | 10.7 uA | 116 | 231 | 127 | 371 |
| tt, res high | 10.6 uA | 117 | 213 | 119 | 384 |

Output path share of the supply slope at code 8 (macro output slope from a design-time AC run at 1 Hz,
less the core's from bench core_alone, schematic; the budget is 0.2 %/V): worst output 0.04 %/V at tt,
0.11 %/V at ss_cold, 0.14 %/V at ff, res low, 125 C, 1.7 V and 0.12 %/V at ss, res low, 125 C, 1.7 V,
the sources in each case.

Supply rejection, worst output, DC / 1 MHz in dB (bench psrr, schematic; locked corners from
signoff/pucker_bias.toml, the others from a scratch configuration with the same cells and benches):

| corner | code 0 first cut | code 0 now | code 8 first cut | code 8 now | code 15 first cut | code 15 now |
|---|---|---|---|---|---|---|
| tt | 39.5 / 30.8 | 55.7 / 31.4 | 43.7 / 34.8 | 56.7 / 31.0 | 44.2 / 32.8 | 55.3 / 34.3 |
| ss_cold | 35.7 / 27.4 | 49.1 / 27.8 | 40.3 / 31.9 | 50.6 / 28.3 | 41.7 / 29.7 | 50.5 / 30.7 |
| ff_hot | 43.2 / 33.7 | 58.8 / 34.7 | 46.2 / 37.3 | 61.7 / 33.6 | 44.9 / 34.8 | 58.4 / 37.4 |
| ff, res low, 125 C, 1.7 V | 37.3 / 27.3 | 54.2 / 34.1 | 34.8 / 26.0 | 50.3 / 34.3 | 28.1 / 22.9 | 43.7 / 32.3 |
| ss, res low, 125 C, 1.7 V | 38.2 / 30.4 | 55.4 / 33.3 | 34.6 / 30.1 | 50.6 / 34.1 | 27.7 / 24.4 | 37.9 / 30.7 |
| ss, res high, 125 C, 1.7 V | 40.7 / 30.6 | 55.9 / 31.8 | 42.3 / 32.6 | 55.2 / 32.1 | 36.9 / 29.2 | 51.2 / 33.5 |
| tt, res low, 125 C, 1.7 V | 38.7 / 30.0 | 55.1 / 33.8 | 35.9 / 29.3 | 51.6 / 34.3 | 28.8 / 24.7 | 43.1 / 32.0 |
| tt, res high, 125 C, 1.7 V | 41.3 / 30.5 | 56.3 / 32.3 | 42.2 / 31.8 | 55.4 / 32.3 | 37.9 / 29.1 | 51.8 / 34.2 |
| ss, 125 C, 1.7 V | 40.0 / 30.8 | 56.1 / 32.6 | 39.8 / 31.9 | 54.4 / 33.1 | 32.6 / 27.3 | 47.1 / 32.8 |
| tt, res high | 39.6 / 30.0 | 54.5 / 30.4 | 43.9 / 33.8 | 55.8 / 30.1 | 44.8 / 32.2 | 55.0 / 33.4 |
| tt, res low | 39.3 / 31.6 | 57.0 / 32.5 | 43.3 / 35.9 | 57.8 / 32.2 | 43.3 / 33.3 | 55.4 / 35.4 |
| ff, -40 C, 1.7 V | 37.8 / 30.1 | 53.4 / 30.4 | 42.0 / 34.2 | 54.8 / 30.0 | 43.4 / 32.2 | 54.4 / 33.3 |
| ff, res high, -40 C, 1.95 V | 37.5 / 28.8 | 52.2 / 28.8 | 42.0 / 33.1 | 54.1 / 27.8 | 45.0 / 31.3 | 55.4 / 31.8 |

Not met, printed: code 15 at ss, res low, 125 C, 1.7 V gives 37.9 dB DC (18.3 uA outputs, 43.1 to 43.7 dB
at the other fast or typical res-low hot corners). At that current the source main's Vdsat and the
cascode's leave no room within 0.8 V; code 15 is never the trimmed code at a low-resistance corner (the
trim bench picks codes below 8 there), so the row is not bound (design review, U3). The 10 MHz stretch row is 11.9 dB
at code 0, ss_cold (12.1 dB at code 8).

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


## Verilog-A model

### Design

model/pb_model.va writes the macro's outputs as the core's equations: I_core = n*UT*ln(K)/R, taken as
inom*(T/Tnom) over the resistor's temperature law (the res_high_po body's tc1 and tc2 from the kit,
times the body's share of a unit), a fitted quadratic correction for n and M1's moderate inversion, and
the ladder's designed ratio R(code)/R(8) raised to a fitted power pexp (1.11 to 1.12: M1 is not in weak
inversion). Each output adds its ratio to the core, a static supply slope, a first-order ripple term
(the supply less its low-pass through ddt on an internal node, one per output family) and a knee
against its pin voltage (sinks) or headroom (sources). pucker_bias/model.py fits these from one
transient at the corner (codes 0 to 15, supplies 1.7 to 1.95 V, compliance steps), one transient at
each of eight temperatures (codes 8, 0 and 15, supplies 1.7 and 1.95 V) and an .ac, then runs the
compiled model on the same stimuli. The fit uses codes 0, 8 and 15 at the corner, code 8 at five
temperatures and the compliance steps; the 54 other windows are held out.

### Failures and fixes

**The fit points could not be operating points.** A .dc sweep of supply or temperature on the macro
(blocks 1 to 3 extracted) needed gmin stepping, source stepping or ngspice's transient op at most
points, at every corner, and the log check refuses them. Fix: every fit and held-out point is a window
of a quasi-static transient from rest, averaged over its last 4 us and refused if its two halves differ
by more than 0.1%. Only the .ac keeps an .op; that one may be found by stepping, and the run is kept only
if its outputs equal the transient's code-8 window within 0.1% (ss_cold needs ngspice's transient op).

**The first knee function put a false slope on the sources.** x/(1+x^n)^(1/n) approaches 1
algebraically: at 0.8 to 1.05 V of headroom it still moved 0.3%, and the fit read that as supply
dependence; the model's DC rejection came out at 46.8 dB against the transistors' 56.7 dB (tt). Fix:
tanh(x^n)^(1/n), whose tail is exponential, and the static slope taken from the .ac's lowest frequency:
across the supply windows the current moves by about 2e-4 of itself, too little for windows averaged
to 1e-3. The model now gives 56.7, 50.8 and 62.1 dB at DC against 56.7, 50.8 and 61.5 dB.

**The knee's flat slope was 13% off** in the test that fits data of known parameters: taken from the
highest knee level alone, it carried the knee's own residue at 0.5 V. Fix: the slope is solved at each
(vk, n) of the search grid, and two finer grids follow the coarse one.

**The aggressor ran on the previous stimulus.** A supply PWL of 10,000 points given by `alter` in the
control section was dropped without a message, and the aggressor run started from the last transient's
PWL (supply from 0 V): 111% of ripple. Fix: the aggressor has its own deck with the PWL in the netlist.

### Figures

Run E of doc/datasheet.md (`signoff run signoff/pucker_bias.toml` at commit 5768b3e, bench model,
blocks 1 to 3 extracted):

| corner | agree_pct | fit_pct | worst held-out window | rejection DC / 1 MHz / 10 MHz, transistors | model | compliance sink / source |
|---|---|---|---|---|---|---|
| tt | 0.43 | 0.24 | -40 C, code 15, isnk0 | 56.7 / 31.1 / 14.8 dB | 56.7 / 31.1 / 14.8 dB | 0.33 V / vdd - 0.37 V |
| ss_cold | 0.51 | 0.29 | 75 C, code 0, isnk0 | 50.8 / 28.3 / 12.2 dB | 50.8 / 28.3 / 12.2 dB | 0.24 V / vdd - 0.28 V |
| ff_hot | 0.46 | 0.23 | -40 C, code 15, isnk0 | 61.5 / 33.8 / 17.6 dB | 62.1 / 33.8 / 17.7 dB | 0.44 V / vdd - 0.49 V |

The worst held-out windows sit at the far ends of code and temperature together: pexp is fitted at the
corner's own temperature. The planted slip trim_bit1_wrong_tap (tests/faults/) takes agree_pct to 12.0
to 12.2% at the three corners (code 11, isrc1, 10.9 uA in the model against 12.4 uA in the transistors
at tt).
