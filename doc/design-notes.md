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

## pb_ztc

### Design

itc is the sum of a PTAT copy of the core current and a CTAT current, each sunk through the block's
own NMOS mirror. The block has no loop that can rest at zero current on its own: every current in it is
a copy of pg, or is set by a cell biased from a copy of pg.

| part | made by | at tt, 27 C |
|---|---|---|
| PTAT | pg strings of 2, 3 and 10 units in series, cascoded on vcp, into the summing diode sn | about 2.33 uA |
| Vgs cell | Mx (nfet_01v8 W/L 20, weak inversion) biased by a string of two pg units; the lvt follower Mf holds the resistor rc at Vgs(Mx) | a = 0.495 V, about 1.31 uA in rc |
| CTAT | Mf's current into the diode y (two strings of two pg-sized units), copied twice into sn | about 2.60 uA |
| itc | sn (one pb_mirrors sink unit, cascoded on vcn) mirrored 1:2, cascode on vcn, steered | 9.87 uA |
| vref | a string of five pg units and two strings of three y units into rr | 0.599 V |

rc and rr repeat the core ladder's pattern (8 fixed units, four in parallel, then the binary segments
with their switches on trim0 to trim3) in long units, w=0.35 l=36.9 for rc (377 kohm at code 8) and
w=0.35 l=43.6 for rr (444 kohm). The heads are 1.9% and 1.6% of a unit. Because the core's code trims rc
and rr by the same ratio as the core's own ladder, one code trims itc and vref, and vref is a resistor
ratio times the core's PTAT voltage and Vgs(Mx).

Weights. The slopes cancel at 42.5 C where the CTAT share of itc is 0.51 (PTAT +0.24%/K, CTAT
-0.23%/K at tt). vref carries a smaller PTAT share (0.37 of its current) since rr's own tc1 adds to the
PTAT term's slope. Mx is in weak inversion so that its Vgs falls 0.83 mV/K on its PTAT bias; at W/L 1
it fell only 0.39 mV/K (first note below).

Ports: the architecture's `vdd vss trim0 trim1 trim2 trim3 pg itc en enb vref` with vcn and vcp added
before vref, since every copy in the block is cascoded from the macro's own cascode lines:
`vdd vss trim0 trim1 trim2 trim3 pg itc en enb vcn vcp vref`.

Steering: XTN (nfet_01v8_lvt w=4 l=1) and XTP (pfet_01v8 w=10 l=0.5) pass od, the output cascode's
drain, to itc while en is high; XDP (l=1) ties od to vdd while en is low, so the mains and the cascode keep their operating point through a release.

Power-down and the dead core. With pg at vdd the copies stop; the bleed XMbl (an lvt NMOS with its gate
at vss) holds d low against the off-current of the Vgs cell's bias copy, so Mf stays off and a and vref
fall to leakage levels. What remains (pb_ztc alone, pg and vcp at vdd, vcn and en at vss, design-time
operating points, schematic):

| corner | block supply current | vref | itc pin current |
|---|---|---|---|
| tt | 0.06 nA | 7 uV | below 1 pA |
| ss_cold | 0.01 nA | 2 uV | below 1 pA |
| ff_hot | 50 nA | 9.3 mV | 33 pA |

At ff_hot the bias copy's off-current still lifts d to 0.42 V, enough for Mf to pass about 15 nA, which
the CTAT copies then carry; that is most of the 50 nA.

The Vgs cell is a two-pole loop (d, high impedance; a, low impedance). XCd (about 0.9 pF) on d makes d
dominant. A 20 nA step into a (2 us, 1 ns edges, harness of the macro) rises 0.4 to 0.5 mV, undershoots
10 uV at tt and 40 uV at ff_hot, and settles with no ringing.

pg's load. Every copy of pg is cascoded, so each main's drain is a node held by its cascode to vcp,
which follows vdd; the gate capacitance of the 27 pg units (2.7 pF) goes to nodes that follow vdd.
Measured as the current into pg at 1 MHz with pg, vdd, vcp, en and the high trim pin moving together
and vss, vcn and the low trim pins still (pb_ztc alone, .ac): 1.45 fF at tt, 0.12 fF at ss_cold, 0.09 fF
at ff_hot, within pg's 5 fF budget. The four outputs' 1 MHz rejection rose with the block hung on pg (psrr, 31.0
to 31.9 dB at tt, 28.3 to 29.3 dB at ss_cold, on the macro with pb_wake).

### Hand budget of the residue (W5)

Written after the first cut was sized and simulated, not before; it confirmed the long bodies.


From the kit's res_high_po model (libs.ref's sky130_fd_pr__res_high_po.model.spice): body tc1 0.514e-3/K,
tc2 1.22e-6/K2; heads tc1 -0.43e-3/K, tc2 12e-6/K2, tnom 30 C. The simulator's models (libs.tech's
combined models, which every bench uses) give the body the same coefficients and the heads none. The
budget takes the PTAT term as T/R(T) of the core's ladder and the CTAT term as a linear Vgs (-0.83 mV/K
at 0.48 V) over R(T) of rc, with the slopes cancelled at 42.5 C; the active devices' own curvature is
left out.

| PTAT resistor | CTAT resistor | heads | box, kit's heads | box, heads without tc |
|---|---|---|---|---|
| ladder unit w=1.41 l=3.1 | the same | 22% / 22% | 148 ppm/C | 40 ppm/C |
| ladder unit w=1.41 l=3.1 (the core's, as built) | long body w=0.35 l=36.5 | 22% / 1.9% | 97 ppm/C | 41 ppm/C |
| long body | long body | 1.9% / 1.9% | 60 ppm/C | 50 ppm/C |

The residue is a parabola, low at both ends. With the kit's head coefficients the core ladder's heads
(tc2 12e-6/K2 on 22% of each unit) set it: itc ends 1.4% low at -40 C and 1.6% low at 125 C, 97 ppm/C,
at the 100 ppm/C limit. The simulator cannot show this term, since its head model carries no
temperature coefficient; the silicon will. The CTAT resistor is therefore of long bodies, which is all
this block can do: the PTAT term's resistor is the core's.

### Failures and fixes

**The CTAT term was too weak with Mx in moderate inversion.** With Mx at w=5 l=5 (W/L 1) on its 1.25 uA
PTAT bias, Vgs fell only 0.39 mV/K (0.656 V at -40 C to 0.591 V at 125 C), so the CTAT current fell
only 0.12%/K, and itc drifted 396 ppm/C at tt (harness: the macro's schematic with pb_ztc on pg,
-40 to 125 C). Cause: the bias current rises with temperature and Mx sat near its zero-temperature-
coefficient point. Fix: Mx at W/L 20 (w=40 l=2), weak inversion, 0.83 mV/K, and the CTAT weight raised
by a smaller rc.

**The Vgs cell stayed half on with pg at vdd at ff_hot.** The bias copy's off-current (1.8 nA at ff,
125 C) beat the first bleed (nfet_01v8 w=2 l=0.15, 0.5 nA); d rose to 1.9 V and Mf passed 15 nA
(pb_ztc alone in its power-down state, ff_hot). Fix: the bleed is an lvt NMOS w=4 l=0.15 (4.7 nA off,
0.3% of the bias current at ff_hot in operation).

**The pass gate and dump leaked into itc and followed the supply.** With w=4 l=0.15 pass devices the
pin took 103 nA in power-down at ff_hot (budget 10 nA), and in operation the dump (w=2 l=0.15, off)
leaked 75 nA through its drain-induced barrier lowering, which moved with the supply: itc's DC
rejection was 33.8 dB at ff_hot (psrr, harness). Fix: pass devices at l=0.5 and the dump at w=1 l=1;
4.5 pA into the pin in power-down and 61.4 dB at ff_hot.

**A narrow pass gate let od follow the supply.** With w=2 l=0.5 the pass gate dropped 155 mV at
ss_cold, its resistance set by en (at vdd), so od moved 0.8 V per volt of supply and the output main's
drain 6.7 mV/V behind the cascode: DC 41.2 dB and 1 MHz 22.6 dB at ss_cold (psrr, harness). Fix: w=10
l=0.5 for both devices.

**A wide NMOS pass device coupled en into the pin.** At w=40 l=0.5 the 1 MHz rejection of itc fell to
17.0 dB at tt and 24.1 dB at ss_cold: en follows vdd, and the gate's capacitance injects into the pin.
With en held still in a scratch run the same circuit gave 29.5 dB at ss_cold. lvt pass devices (w=4 and
w=10, l=0.5) gave 32.7 dB at ss_cold but leaked 376 nA into the pin in power-down at ff_hot. The last note's lvt pass device closed this.

**The CTAT copies sat in the knee at ss_cold.** The diode y was one string of two units: at -40 C the
CTAT current is at its highest and the PTAT copies at their lowest, so y's string ran 1.5 times the pg
family's density, and vcp (set for that family) left its copies 20 mV above their Vdsat. They moved
0.61%/V against the diode's 0.06%/V, and itc's DC rejection was 41.5 dB at ss_cold (psrr, harness).
Fix: the y family at half the density (the diode two strings in parallel, each copy doubled); 49.2 dB.

**A standard NMOS pass device is nearly off at mid-rail at ss_cold.** With the pin at 0.9 V and 1.7 V on
its gate it has 0.8 V of Vgs against a threshold near 0.75 V, so the gate's resistance, set by en, moved
od with the supply and its capacitance carried the swing to the pin: 1 MHz rejection 26.7 dB at
ss_cold with both pass devices w=10 l=0.5; narrower NMOS (w=4, PMOS w=20) 24.3 dB. Fix: an lvt NMOS w=4
l=1 (33 pA into the pin in power-down at ff_hot, against 376 nA for lvt devices at l=0.5); 35.0 dB.

### Figures

Trimmed codes (bench trim, `signoff sim signoff/pucker_bias.toml trim --corner ss_cold,ff_hot`, drawn
blocks extracted, 27 C at the corner's process, supply and resistors): code 13 at ss_cold, code 2 at
ff_hot; code 8 at tt.

Figures on the macro as it now stands (pb_top with pb_wake and pb_ztc, every block on its schematic):
`signoff sim signoff/pucker_bias.toml itc_temp --corner tt,ss_cold,ff_hot --schematic` and the same for
psrr and supply; the trimmed codes' runs are the itc_temp deck with the code changed, run in ngspice on
the same netlists and models under build/. The compliance and low-supply rows are from the scratch
harness under build/ (the earlier pb_top with pb_ztc on pg and en tied high), schematic.

| figure | tt | ss_cold | ff_hot | limit | run |
|---|---|---|---|---|---|
| itc at 27 C, code 8 (uA) | 9.868 | 8.911 | 11.287 | | itc_temp |
| itc at 27 C, trimmed code (uA) | 9.868 (8) | 10.307 (13) | 9.671 (2) | 9.5 to 10.5 | itc_temp at that code |
| itc, box method, code 8 (ppm/C) | 36.3 | 98.6 | 39.4 | 100 / 200 / 200 | itc_temp |
| itc, box method, trimmed code (ppm/C) | 36.3 | 69.9 | 9.2 | | itc_temp at that code |
| vref at 27 C, code 8 (V) | 0.5991 | 0.6010 | 0.5995 | | itc_temp |
| vref over -40 to 125 C, code 8 (V) | 0.5985 to 0.6022 | 0.5969 to 0.6061 | 0.5992 to 0.6057 | 0.576 to 0.624 | itc_temp |
| state relied on: vdd - pg, least (V); en/vdd, least | 0.606; 1.000 | 0.659; 1.000 | 0.563; 1.000 | | itc_temp |
| itc rejection at DC (dB) | 56.4 | 49.2 | 61.9 | >= 40 | psrr |
| itc rejection at 1 MHz (dB) | 31.9 | 29.3 | 34.3 | >= 26 | psrr |
| itc rejection at 10 MHz (dB, printed) | 16.0 | 13.8 | 18.3 | | psrr |
| macro supply less sourced outputs (uA) | 38.0 | 29.2 | 52.5 | 60 at tt | supply |
| itc at 0.45 V against 0.9 V (%) | -0.07 | -0.05 | -0.65 | within 1 | harness |
| itc at vdd against 0.9 V (%) | +0.06 | +0.07 | +0.05 | within 1 | harness |

The four outputs' rejection in the same psrr runs stays where it was (DC 56.3, 50.0, 60.9 dB; 1 MHz
31.9, 29.3, 34.6 dB). At ss_cold the macro's operating point is reached only by the transient fallback at
-40 C and -25 C (design review V1); itc_temp runs that fallback for 80 us so that the wake-up timer has
released itc, and prints en's state. At 40 us the -25 C point sat 0.2% low.

The block draws 8.8 uA from vdd at tt besides itc (the macro's 27.7 uA before it). vref holds within
0.1% from 1.7 V down to 1.3 V at tt and ff_hot; at ss_cold the core itself stops below about 1.55 V in
these operating points, and at 1.6 V vref is 0.45% above its value at 1.7 V (0.6088 against 0.6061 V).

Shape of itc against temperature (code 8, against 27 C): at tt +0.17% at -40 C and -0.51% at 125 C, a
slight fall with the parabola's bow on top; at ss_cold +0.41% and -1.21% (Vgs(Mx) is larger there, so
the CTAT share is larger); at ff_hot -0.28% and +0.38% (the converse). The first-order term, the
process's shift of the CTAT share, limits the corners; at tt the second-order term and a small tilt
share the residue. The trimmed code moves the PTAT and CTAT currents together and does not undo the
tilt.

## Power-down and wake-up

### Design

pd enters pb_wake (block 7), which makes pdi and pdib for blocks 1 to 4 and en and enb for blocks 5
and 6. In power-down the core is held in its dead state with the guard disabled, so every wake-up is a
rescue by the guard. The guard's decision, buffered as alive, starts a timer charged by itim (one more
PMOS unit on the guard's ithr diode, ithr/4); its end raises en, which steers the output paths from
their dumps to the pins, and rdy follows about 0.4 us later. The timer is held in reset while pdi is
high, alive is low, or the supply detector reads vdd below its trip.

| pin | dir | what |
|---|---|---|
| pd | in | power-down, CMOS level, any level at power-up |
| alive | in | guard's decision, high while icopy beats ithr, low in power-down (pb_guard) |
| itim | in | timer node: ithr/4 from pb_guard charges it; tied to vdd once en is high |
| vref | in | detector reference from pb_ztc, 0.60 V nominal |
| pdi, pdib | out | power-down levels for blocks 1 to 4 |
| en, enb | out | output release for blocks 5 and 6; en's high level comes from vddf, a filtered vdd |
| rdy | out | wake-up done, drives 100 fF |

Inner nets that benches reach: xdut.alive, xdut.en, xdut.itim (timer node), xdut.pdi,
xdut.xwake.ok (detector output, high above the trip), xdut.xwake.rst, xdut.xwake.tap.

Devices added to the drawn blocks (their layouts are redrawn later):

| block | device | size | job |
|---|---|---|---|
| pb_core | Mpdp | pfet_01v8 w=1 l=1, gate pdib | pg to vdd in power-down |
| pb_core | Mpdn | nfet_01v8 w=1 l=1, gate pdi | ng to vss in power-down |
| pb_thr | Mpd | pfet_01v8 w=1 l=0.5, gate pdi | cuts the res_xhigh_po branch at its top |
| pb_guard | Ptm | pfet_01v8_lvt w=2 l=4, gate ithr | itim, one more ithr unit |
| pb_guard | Mhl, Mcl | nfet_01v8 w=0.42 l=1, gate pdi | h and the corrective gate cg to vss |
| pb_guard | Ips | pfet_01v8 w=2 l=0.5, gate pdi | cuts the cg inverter's pull-up |
| pb_guard | Ap1, Ap2, An1, An2 | pfet w=0.84 l=0.5, nfet w=0.42 l=0.5 | alive = nor(cg, pdi) |

pb_casbias gains NST (nfet w=1 l=0.5, gate pdib) in the start-up device's drain, NPD (vcn to vss)
and PPD (vcp to vdd). pb_mirrors steers at each output cascode's drain: sources pass through an lvt
pair (nfet w=2, pfet w=8, l=0.5) and dump to vss; sinks pass through an lvt nfet w=4 and a standard
pfet w=4 (l=0.5) and dump to vdd. Each pass PMOS sits in its own n-well on its pin-side or dump-side
node.

The supply detector compares a res_high_po divider (13 units above the tap, 8.04 below, 0.36 unit
shorted below the trip for hysteresis, about 1 uA, cut in power-down) against vref with an lvt PMOS
pair, then a second stage to rail levels. The timer is a 1.9 pF PMOS capacitor on itim, read by a
long-L inverter near vdd/2.

The timer was first sized at 1.9 pF (10.7 us at ss_cold with a steady vref); with pb_ztc's vref the
detector restarts it (see Open), and release_low then took 20.5 us at ss_cold against 20. At 1.6 pF
release_low takes 12.8 us there and the timer's margin over the outputs' own settling is 2.0 us at
ff_hot.

### Figures

Schematic, `signoff sim signoff/pucker_bias.toml BENCH --corner tt,ss_cold,ff_hot -j 2 --schematic`
with the timer capacitor at 1.6 pF (the commit that adds these notes; pb_ztc from its branch, merged).
The rows below psrr come from commit cb830c8, whose only difference is the timer capacitor (1.9 pF).

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| wake.rdy_us | 12.6 | 15.2 | 10.1 | <= 20 |
| wake.settle_us | 11.9 | 14.2 | 9.3 | <= 20 |
| wake.overshoot_pct | 87.8 | 22.6 | 26.3 | <= 2, missed |
| wake.early_pct | 0.66 | 0.39 | 0.34 | <= 2 |
| wake.rdy_err_pct | 0.67 | 0.39 | 0.37 | <= 2 |
| wake.core_en_err_pct | 0.15 | 0.19 | 0.29 | <= 2 |
| wake.timer_us | 10.2 | 12.4 | 8.05 | <= 12, missed at ss_cold |
| wake.settle_alive_us | 5.6 | 5.3 | 5.0 | |
| wake.timer_margin_us | 3.6 | 6.2 | 2.0 | >= 0 |
| ramp_fast.settle_us | 11.4 | 18.4 | 9.6 | <= 20 |
| ramp_fast.overshoot_pct | 14.1 | 30.8 | 10.5 | <= 2, missed |
| ramp_slow.settle_us | 0 | 0 | 0 | <= 20 |
| ramp_slow.overshoot_pct | 0.02 | 0.05 | 0.004 | <= 2 |
| release_high.settle_us | 11.1 | 13.5 | 9.1 | <= 20 |
| release_low.settle_us | 11.8 | 12.8 | 9.9 | <= 20 |
| pd_idle.idd_pd_na | 0.53 | 0.14 | 175 | 100, 100, 2000 |
| pd_idle.iout_pd_na | 0.006 | 0.005 | 0.30 | <= 10 |
| leak.leak_pct (corrective) | 2.3e-5 | 2.3e-5 | 2.8e-4 | <= 1 |
| leak.pullup_pct (pg pull-up) | 1.4e-5 | 2.3e-5 | 1.7e-4 | with the corrective <= 0.1 |
| psrr.rej_dc_db, codes 8, 0, 15 | 56.3, 55.3, 54.8 | 50.0, 48.6, 49.7 | 60.9, 58.4, 57.6 | >= 40 |
| psrr.rej_1mhz_db, codes 8, 0, 15 | 31.9, 30.9, 33.9 | 29.2, 27.5, 30.4 | 34.5, 34.1, 36.8 | >= 26 |
| supply.iq_ua | 38.5 | 29.7 | 53.0 | <= 100 at tt |
| pb_wake running (scratch deck, port current) | 1.94 | 1.50 | 2.59 | 2 |

Before the modes (commit 50d1bf6, same command) the rejection at 1 MHz was 31.0, 31.4, 34.3 dB (tt,
codes 8, 0, 15) and 28.3, 27.8, 30.7 dB at ss_cold; DC at ss_cold 50.7, 49.1, 50.5 dB. The steering
costs 0.3 dB at 1 MHz at ss_cold code 0 and 0.5 to 0.9 dB at DC at ss_cold; it gains 0.9 dB at 1 MHz
at code 8.

The detector's trips, from a supply ramped up to 1.95 V in 1 ms and down to 1.3 V in 1 ms (scratch
deck): rising 1.607, 1.638, 1.616 V and falling 1.565, 1.594, 1.575 V at tt, ss_cold and ff_hot,
hysteresis 41 to 44 mV.

### Failures and fixes

**14.8 uA in power-down** (pd_idle, tt): the comparator's output was pulled to vdd in power-down
and drove current backwards through the input pair into the load diode. Fix: the output pulled to vss
and the second stage's output to vdd; 0.53 nA.

**alive high for 2 us at every wake-up** (wake, tt): h was pulled to vdd in power-down, which reads
as alive, and only the restarting ithr could pull it down. Fix: h and cg held at vss and the cg
inverter's pull-up cut in power-down, so the guard rescues at once.

**Timer 4.9 us at tt against a 6.4 us floor** (wake, tt): the reading inverter tripped at 0.69 V.
Fix: its nfet at l=4 and the capacitor from 1.0 to 1.9 pF.

**Standard-threshold pass gates dropped 0.32 V at 10 uA** (psrr, tt: DC rejection 33.8 dB): at a
0.9 V pin neither device is on at 1.8 V. Fix: lvt pass devices; 12 to 31 mV (single-gate deck).

**An lvt pass PMOS dumped at vdd leaks 0.35 uA at ff_hot** (single-gate deck): the sinks' pass PMOS
is standard (26 pA).

**Pass PMOS wells at vdd cost 2.4 dB at 1 MHz** (psrr, ss_cold code 0: 25.4 dB): the well couples
the supply into the pin. Fix: each pass PMOS in a well on its pin-side (sources) or dump-side (sinks)
node.

**en's gate charge carried the supply into the pins** (psrr, ss_cold code 0: 25.4 dB at 1 MHz): the
pass nfets' gates sit at vdd. Fix: en's driver from vddf, vdd through a long pmos in triode (about
1 Mohm) into 0.84 pF; 27.5 dB.

**res_xhigh_po fell into false solutions** (ramp_fast and ramp_slow, ss_cold): a filter node at
-460 V, and on a 1 ms ramp the detector's tap at -6e7 V, so the detector never released. Fix: no
res_xhigh_po in pb_wake (the filter and the rdy delay are long pmos devices in triode, the divider is
res_high_po).

**The operating point at ss_cold ends with en low** (psrr, ss_cold: no figure): gmin and source
stepping fail there (design review V1) and ngspice's transient fallback runs 10 us, less than the
timer. The decks that take an operating point now set `optran 1 1 1 100n 40u 0`. The decks written
by pucker_bias/*.py need the same while V1 stands.

### Open at the first cut (both closed below)

**Overshoot at the release** (wake_overshoot, ramp_fast_overshoot). Each pin is held through 1 kohm
and 2 pF, so 0.4 fC moved onto it at the hand-over reads as 2% of 10 uA. The cascodes' drains swing
from the dump rail to the pin and the pass gates' channel charge lands on the pins within a few
nanoseconds (tt, 1 ns steps: isnk0 dips to 0.3 uA, then reaches 16 uA at 3.5 ns, within 10% by 8 ns).
Attempts: standard pass gates w=2 (tt 7.1%, with a stand-in for pb_ztc; the gates cost the rejection
rows); lvt gates with en from vddf (24.7, 70.9, 23.3%); sinks without their pass PMOS (19.9, 99.7,
21.6%). Next: slow, make-before-break edges on en and enb (about 0.5 us each), with rdy after them.

**Timer at ss_cold, 12.4 us from alive** (wake_timer): vref peaks at 1.52 V (ss_cold) and 1.80 V
(ff_hot) while the core's current overshoots after the rescue, the detector reads the supply as low and
resets the timer, which then restarts about 2.5 us after alive. Without pb_ztc's vref (a stand-in
that holds 0.6 V) the timer at 1.9 pF gave 10.7 us at ss_cold. Not attempted in pb_wake yet: a vref that
stays within its band while the core is alive (pb_ztc), or a detector that ignores a reference above
its band.

pd_idle's 175 nA at ff_hot is inside its 2 uA row. pb_wake draws 2.59 uA running at ff_hot (1.94 uA
at tt), the divider about 1 uA of it.

### Wake-up: the release, the timer and pb_wake's current

#### The release from dump to pin

Each output path is steered at its cascode's drain. A pass gate (an nmos on en, a pmos on enb) joins the
drain to the pin, and a dump holds it while the outputs are not released. The release is now ordered
make before break, and each dump holds its node near the pin's level rather than at a rail.

| signal or device | block | what it does at the release |
|---|---|---|
| en | pb_wake | rises at once (or(en2, gd)), from vddf as before |
| enb | pb_wake | falls some 0.2 us later (nand(en2, gd)) and slowly, about 0.3 to 0.5 us, through ten l=8 nfets in series and 0.3 pF; held hard low by XNk once rdy is high |
| gd | pb_wake | en2 delayed on both edges by a long-l inverter into 0.3 pF |
| sink dumps XDK0, XDK1; itc dump XDP | pb_mirrors, pb_ztc | lvt nmos followers from vdd on enb; the drain node sits about 1 V, above the pin, and follows enb down during its fall |
| source dumps XDS0, XDS1 | pb_mirrors | lvt pmos to vss, their gate on ed; the drain node sits about a threshold up, below the pin |
| ed | pb_mirrors | en through a long pmos into 0.14 pF, held empty while enb is high, so the source dumps let go only once enb is low |
| rdy | pb_wake | its delay node is held empty while enb is high, so rdy follows the end of the hand-over |

Which pass device carries the current decides the order. A sink's current reaches its cascode through the
pass nmos (its source on the cascode's drain), so a sink dump may let go only once en is high. A source's
current reaches the pin through the pass pmos only: the pass nmos then has its source on the pin and, with
the body effect at ss_cold, passes almost nothing with 1.6 V on its gate. A source dump may therefore let
go only once enb is low, which is why the source dumps hang on ed rather than on enb. On the way back enb
rises first, which engages every dump at once (ed is emptied by enb), and en falls some 0.3 us later.

While both are open the pin sees its dump for some 0.2 us: a dip of about 10 uA (sinks, itc) and 5 uA
(sources) at tt, below the final value as intended. rdy rises 1.8 to 2.1 us after en.

#### Figures

Schematic, `signoff sim signoff/pucker_bias.toml BENCH --corner tt,ss_cold,ff_hot -j 2 --schematic` on
the commit that adds the make-before-break release.

| figure | tt | ss_cold | ff_hot | before (tt, ss_cold, ff_hot) | limit |
|---|---|---|---|---|---|
| wake.overshoot_pct | 0.31 | 0.38 | 0.54 | 82.8, 89.4, 25.9 | <= 2 |
| wake.early_pct | 0.16 | 0.04 | 0.59 | 0.54, 0.35, 0.24 | <= 2 |
| wake.rdy_err_pct | 0.28 | 0.05 | 1.05 | 0.54, 0.55, 0.33 | <= 2 |
| wake.core_en_err_pct | 0.08 | 0.02 | 0.24 | 0.15, 0.54, 0.28 | <= 2 |
| wake.rdy_us | 13.5 | 16.0 | 11.2 | 12.8, 15.4, 10.2 | <= 20 |
| wake.settle_us | 12.7 | 14.9 | 10.6 | 11.9, 14.2, 9.4 | <= 20 |
| wake.timer_us | 10.29 | 12.55 | 8.14 | 10.32, 12.67, 8.16 | <= 12, missed at ss_cold |
| wake.timer_margin_us | 3.71 | 6.23 | 2.13 | 3.72, 6.11, 2.11 | >= 0 |
| wake.wake_run_ua (pb_wake running) | 0.99 | 0.78 | 1.31 | 1.05, 0.79, 1.37 | <= 2 |
| ramp_fast.overshoot_pct | 2.93 | 2.92 | 1.90 | 21.7, 214, 9.7 | <= 2, missed at tt and ss_cold |
| ramp_fast.overshoot_pct, deck with a 20 ns step | 0.30 | 0.35 | | | |
| ramp_fast.settle_us | 12.8 | 15.7 | 10.6 | 12.0, 14.2, 9.8 | <= 20 |
| release_high.settle_us | 13.1 | 14.4 | 10.1 | 11.5, 14.9, 9.3 | <= 20 |
| release_low.settle_us | 12.0 | 13.7 | 10.9 | 11.2, 14.2, 10.0 | <= 20 |
| ramp_slow.overshoot_pct | 0.004 | 0.007 | 0.003 | 0.01, 0.36, 0.004 | <= 2 |
| ramp_slow.rdy_err_pct | 0.35 | 210 | 0.83 | 1.77, 100.5, 1.02 | no row; see Open |
| pd_cycle.rdy_pattern_us | 9.99 | 15.73 | 8.82 | 9.30, 14.86, 7.94 | |
| pd_idle.idd_pd_na | 0.58 | 0.18 | 183 | 0.53, 0.14, 183 | 100, 100, 2000 |
| pd_idle.iout_pd_na | 0.015 | 0.010 | 0.22 | 0.006, 0.006, 0.30 | <= 10 |
| psrr.rej_dc_db, code 8 | 56.3 | 50.0 | 60.9 | ss_cold 49.99 | >= 40 |
| psrr.rej_1mhz_db, code 8 | 32.0 | 29.37 | 34.6 | ss_cold 29.22 | >= 26 |
| psrr, code 0: DC, 1 MHz | 55.3, 30.8 | 48.59, 27.41 | 58.4, 34.0 | ss_cold 48.59, 27.49 | >= 40, >= 26 |
| psrr, code 15: DC, 1 MHz | 54.8, 33.8 | 49.86, 30.36 | 57.6, 36.7 | ss_cold 49.85, 30.42 | >= 40, >= 26 |
| psrr.rej_itc_1mhz_db | | 29.14 | | ss_cold 29.24 | >= 26 |
| psrr.rej_10mhz_db, code 8 (stretch) | 14.4 | 11.86 | 17.2 | ss_cold 12.03 | >= 12, printed |

"Before" is the commit with pb_wake's current cure alone, same command (psrr at ss_cold only). The
ramp_fast deck steps at most 100 ns, and through a hand-over that lasts a few hundred nanoseconds its
figure moved between 1.2 and 2.9% for changes that do not touch the release; the same deck with a 20 ns
step (the wake deck's, scratch copy) gives 0.30 and 0.35%. The 1 MHz figures at ss_cold move by -0.08 dB
(code 0, set by the sources), +0.15 dB (code 8) and -0.06 dB (code 15); itc by -0.10 dB; the 10 MHz
stretch figure at code 8 falls 0.17 dB, below 12 dB.

Brown-out (benches/brownout.sp with `let trdy = 0` added beside `let tev = 62u`, scratch copy, since
ready.ctl reads trdy and the deck does not set it): at tt rdy falls and the timer restarts in both dips,
the outputs are back within 2% 8.9 and 8.1 us after the dips end, rdy follows at 9.8 and 9.0 us, and the
overshoot is 1.42% (13.4% before); ff_hot alike (1.23%). At ss_cold the deck gives no figure, before and
after: alive does not rise in the run, so its t_alive measure fails.

The overshoot figures before this change moved by a factor of three between runs of nearly equal
circuits (wake at ss_cold: 22.6% in the power-down notes, 89.4% here), since the spike lasted a few
nanoseconds and the figure is read at the transient's own time points.

#### pb_wake's running current

The wake bench prints wake_run_ua, the sum of the drain currents of every pmos in pb_wake that draws from
vdd, averaged over the last 5 us of the run (35 to 40 us, after rdy). At ff_hot the block drew 2.77 uA
by this measure: the divider 1.06 uA, the comparator tail 0.73 uA, the second stage's pull-up 0.80 uA.
The divider's units are now twice as long (w=0.35 l=185.2, about 172 kohm each, the hysteresis and the
last unit scaled alike), and the tail and the pull-up are each two w=0.42 l=20 pmos in series.

The detector's figures after the change (bench detector, schematic): trip 1.569, 1.588, 1.586 V; release
1.618, 1.637, 1.635 V; hysteresis 48.7, 48.9, 48.9 mV at tt, ss_cold and ff_hot.

#### Failures and fixes

**Slow complementary edges alone left the sinks and itc spiking** (wake, tt, attempt 4: 14.3%; sources
0.4%). en and enb were slowed to some 0.3 us each with long-l drivers, with the dumps still at the rails.
The sink's dump pmos (gate en) fades once en passes about 0.5 V, while its pass nmos conducts only from
about the pin's level plus a threshold, and the standard pass pmos has only 0.8 V of Vsg at the pin's
level. The cascode drain sagged to 0.2 V and the pin refilled it. The bench's core_en_err_pct and
timer_margin_us also broke (11% and -0.94 us), since the hand-over then began before en's mid-point.
Fix: the ordered release above.

**The kit's nfet at w=0.42 l=20 stopped the operating point at ss_cold** (wake, ss_cold: transient op
failed, timestep too small). Fix: the slow stacks use l=8 nfets, ten in series for enb's fall.

**A fast enb fall put a spike on every output at the break** (wake, tt: 22.9%, at the moment enb fell).
The pass pmos and the follower dumps couple enb's edge into the pins. Fix: the slow stack and 0.3 pF on
enb; 0.32% at tt.

**The source paths spiked at ss_cold with their dumps on enb** (wake, ss_cold: 13.5%, sources only). A
dump on enb lets go while enb is still well above the pass pmos's turn-on (about 0.4 V at ss_cold), and
the pass nmos cannot source current into the pin; the cascode's drain rose to 1.65 V. Fix: the source dumps
on ed; 0.37%.

**A weakly held enb let the supply reach the pass gates** (psrr, ss_cold code 8: 25.98 dB at 1 MHz, limit
26). With only the slow stack holding enb low, the supply coupled into it. Fix: the keeper XNk on rdy;
29.4 dB.

**A 100 ns pd pulse no longer restarted the timer** (pd_cycle, ss_cold: rdy 2.0 us after the pulse
against 14.9 before). With en falling late, the timer's tie to vdd (nand of en and go) was still armed
when go returned, and it refilled the timer. Fix: the tie on en2, the timer's own end; 15.7 us.

**rdy rose while the sources were still 17% low at ff_hot** (wake, ff_hot: early_pct 27%). With ed on
0.84 pF the source dumps let go over 1.5 us. Fix: ed on 0.14 pF.

#### Open

**Timer at ss_cold, 12.52 us against 12** (wake_timer). Traced on the wake bench at ss_cold (scratch
copy writing its waveforms): vref reaches 1.6 V about 0.8 us after alive and then falls slowly, 0.76 V at
1.5 us and 0.65 V at 2.5 us, following the core's own settling (pg still 40 mV below its final 0.853 V at
2 us). vref's ptat share (0.37, a string of pg units) carries the core's excess current. At ss_cold the
detector's release (1.637 V) leaves vref only 4% of room below the 1.7 V supply, and once the detector has
tripped its tap sits at 0.630 V, so the timer is held in reset until vref is back within 5% of 0.60 V,
3.7 us after alive. No cure was tried in this round. A pb_wake cure cannot tell a high vref from a low
supply, since the detector sees only their ratio; a filter on its falling output keeps rdy high through
the start of a brown-out. The cure belongs in pb_ztc: a vref whose ptat term does not follow the core's
instantaneous current (for example a ratio of two devices' gate voltages at a fixed current ratio).

**rdy high at 1.04 V on a 1 ms ramp at ss_cold** (ramp_slow, ss_cold: rdy_err_pct 210%; 100.5% with
pb_wake as it was before this round, and 100.1% with pb_wake before its current cure, so the fault is
older than both). Traced on a scratch copy of the deck that writes its waveforms: from about 0.95 V the
guard reads the core as alive while pg sits at 0.11 to 0.26 V, pb_ztc's vref stays at 0 V, so the
detector, which compares a fraction of vdd against vref, reads the supply as good; the timer runs and rdy
rises at 0.61 ms, vdd about 1.04 V, with every output at zero. The detector needs to read an absent
reference as a low supply. Not attempted in this round.

### Mode benches and the supply detector's reference

pd_cycle, brownout and detector share the fixture and settle.ctl with the ramp benches; window.ctl
measures the settling and rdy after one event inside one run, between the event and the next, and
gives no figure when an output is still outside 2% at the window's end. The timer figures (timer.ctl)
are read by wake alone: in brownout the guard does not always see the core die (at ss_cold alive stays
high through the 0.9 V dip), so alive's last rise is not the timer's start there.

**rdy rises at about 1.1 V on the 1 ms ramp at ss_cold** (ramp_slow, ss_cold: rdy_vdd_v 1.08 V, then
rdy_err_pct 100%). Below about 1.5 V at ss_cold pb_casbias has not formed vcp, so every copy cascoded on
vcp is off: the outputs, and the numerator of vref in pb_ztc (vref 2 mV). The guard already sees the
core alive, ithr being small at that supply, and the detector, comparing the divider's tap against a
vref of 0, reads the supply as good. Cause: a comparator reads a missing reference as the lowest input.
Attempt: the detector's tail taken from a copy of vref's CTAT current cascoded on vcp (a port idet from
pb_ztc), and vref gating the output stage's pull-down through an lvt NMOS, so that a missing vref reads
as a low supply. It worked on the ramp (rdy at 1.634 to 1.655 V, trips unchanged), but the loop-break
sweep at ss_cold then refused every code on both netlists (up and down sweeps crossing at 0.871 and
0.595 V at code 0, schematic; an undecided span from 1.426 to 1.655 V at codes 8 and 15, extracted),
while the same tree without the attempt gives one stable crossing. The mechanism was not found in the
time, so the attempt was taken out and the rows ramp_slow_rdy_error and ramp_slow_rdy_above_trip stay
open at ss_cold (signoff/pending). The cure still to make is the same in kind: a detector whose output
defaults to a low supply while its reference or the output cascodes' bias is missing.

**The ordered release broke the loop-break sweep at ss_cold** (loopbreak_schematic, ss_cold, code 8:
up sweep 1 crossing, down sweep 3). With the ordered release of the section above in place, the down
sweep at ss_cold keeps the corrective on from pg 0.834 V down to 0.59 V (17 uA into pg), after the
core is alive again: the guard does not release once the core recovers with pg held. The tree without
the release gives one stable crossing at every code and corner (same command). The mechanism was not
found in the time; the release was taken out (a revert of its commit), so the locked loop-break rows
stay met and the rows wake_overshoot and ramp_fast_overshoot are open again, with five attempts recorded
(the three of the first cut, the slow edges, and the ordered release).

**Both refusals came from a false root of res_xhigh_po, not from the cures** (design review X1). With the
ordered release restored, in the review's rerun with the nodes of pb_thr, pb_guard and pb_wake saved,
the down sweep of loopbreak_schematic at ss_cold, code 8, switches pb_wake's
logic within one 0.1 s step at 257.7 s (pg 0.833 V), and pb_thr's string lands on the kit model's
non-physical root: r1 at 269 V, r4 at 4e10 V, rt at 3.04 V over a 1.70 V supply, nd at 2.25 V. ithr's
diode then carries nothing, the guard's corrective is held on at 17 uA, and the sweep shows the extra
crossings near 0.58 to 0.60 V that the two paragraphs above report. The body's resistance,
r0*(1.1228 - 0.1228*sqrt(1 + (1.304*Efac*|V|)^2)), is zero near 550 V across a unit and negative beyond,
so no silicon takes that point; ngspice reaches it when many nodes move within one step. The same run
on the restored tree (`signoff sim signoff/pucker_bias.toml loopbreak_schematic --corner ss_cold`, commit
1b88aef, schematic leaves) refuses code 0 (the start-up rests at 0.8707 V on no crossing, nearest
0.5970 V) and code 15 (up sweep 0.8321 V, down sweep 0.5779 V), the root's signature. Both cures are
therefore back in, and the loop-break sweep is what was mended (below, "The loop-break sweep off the
false root").

**The operating-point bench lost its pd-high figure at ss_cold**: ngspice's error on the pd-low .op
voids the whole run. The two levels are two benches now (op and op_pd, one control file, op.ctl).

**The timer at ss_cold, 12.55 us from alive after the ordered release** (wake, ss_cold): the detector
holds the timer in reset for about 3.7 us after alive while vref settles down from the core's rescue
overshoot (its PTAT share follows pg). Fix: the timer capacitor 10% smaller (pfet w=12.6 l=13.6, about
1.45 pF); wake gives 7.8 / 11.5 us at ff_hot / ss_cold with the margin over the outputs' own settling
still 1.47 us at ff_hot. The cure in pb_ztc (a vref that does not follow the core's instantaneous
current) was not attempted.

**The timer does not fit the res_xhigh_po corners** (wake at ss_cold_rx and ff_hot_rx, crossings record):
12.75 us at ss_cold_rx against 12, and 0.35 us of margin at ff_hot_rx. ithr follows res_xhigh_po's sheet
resistance (2714 against 1360 ohm/sq, a 2:1 spread), and the timer charged by ithr spans 6.7 to
12.7 us there, wider than the 6.3 to 12 us window. Listed in signoff/pending.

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

### Operating point on the macro with its modes: attempts 2 and 3

#### Diagnosis on the macro with its modes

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

#### Attempts at a circuit cure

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

#### State

V1 stays open. No cure holds at ss_cold; the circuit of blocks 1 to 7 is unchanged, so ramp_fast, psrr,
leak, fvf_step, wake and loopbreak_schematic were not rerun. No nodeset tried gives the ss_cold point
without the transient fallback; a source holding pg (or icopy, or ithr) at its value does, by dynamic
gmin, at ss_cold on both netlists.

## Loop-break and the model on the macro with its modes

### Timestep too small in the loop-break sweep at tt

**The sweep stopped at codes 0 and 15 and printed no figure.** `signoff sim signoff/pucker_bias.toml
loopbreak_schematic --corner tt` (schematic, pb_wake and pb_ztc of the modes' first cut): code 0 stopped at
177.26 s (pg 1.763 V on the way up, "trouble with node xdut.vref"), code 15 at 270.57 s (pg 0.904 V on
the way down, "trouble with node xdut.pdi"). Code 8 ran. The nodes named are not the cause: with every
node saved (scratch copies of the sweep decks), the divider of pb_wake's supply detector left the
supply first, at 123.6 s (pg 1.226 V) at code 0 and 184.9 s (pg 1.761 V) at code 15, and reached 1e11
to 6e12 V on db1 to db7 and tap, while dt fell to -384 V. Cause: the divider's res_xhigh_po bodies took
a false solution of the kit's model, as the tools notes warn; the run then lost its step where the
false solution moved. Fix: the divider and the rdy delay resistor on res_high_po and a long PMOS, made
in pb_wake for a false solution first seen there on a 1 ms ramp at ss_cold (its own notes). No
other node of pb_wake or pb_ztc floated or latched in these runs.

### Ringing on the down sweep at ss_cold

**The down sweep found 55 crossings at code 0, ss_cold, against one on the way up.** Scratch run of the
driver on the present schematic leaves, pb_wake with the res_high_po divider: below pg 0.85 V on
the way down, I(V) alternated from step to step by about 5.5 uA (-1.1 / +4.3 uA at 0.814 V), and en,
rst, ok, alive, cg and itim alternated with it by millivolts, while their means and I's mean equalled
the up sweep's. Cause: the trapezoidal rule. As the guard lets go near 0.85 V, the logic edges in
pb_guard and pb_wake put capacitor currents into the step; at 0.1 s steps trapezoidal integration
keeps a stiff node's capacitor current alternating, undamped, and i(vbrk) carries it. It is the deck's
fault, not the circuit's: the means agree. Fix: the sweep deck integrates by gear (`.options
method=gear`); the start-up deck keeps the trapezoidal rule. The same sweep then gives one crossing at
0.8707 V on both sweeps, and up and down differ by at most 0.56 nA anywhere. No check of the driver
changed.

An earlier state of these circuits showed alive falling near pg 1.25 V at tt, code 15, and not
returning on the way down. In the code 15 run of the first paragraph (modes' nets saved) it returns:
alive falls at pg 1.23 to 1.30 V on the way up and is high again below 1.205 V on the way down, and
the later runs agree up and down; no hysteresis of the guard was found.

### Loop-break figures

One stable crossing at every code and corner; crossing voltage at pg (V) and isrc0 there (uA),
codes 0 / 8 / 15.

| run | leaves | corner | crossings | pg (V) | isrc0 (uA) |
|---|---|---|---|---|---|
| scratch driver run, the present leaves, trapezoidal | schematic | tt | 1 / 1 / 1 | 1.1137 / 1.0888 / 1.0601 | 8.158 / 9.972 / 12.368 |
| the same | schematic | ff_hot | 1 / 1 / 1 | 1.4226 / 1.3874 / 1.3465 | 11.774 / 14.426 / 17.944 |
| the same, gear | schematic | ss_cold | 1 / 1 / 1 | 0.8707 / 0.8528 / 0.8321 | 5.945 / 7.269 / 9.012 |
| `signoff sim signoff/pucker_bias.toml loopbreak_schematic --corner tt,ss_cold,ff_hot -j 2`, merged leaves, gear | schematic | tt | 1 / 1 / 1 | 1.1137 / 1.0888 / 1.0601 | 8.158 / 9.972 / 12.368 |
| the same | schematic | ss_cold | 1 / 1 / 1 | 0.87074 / 0.85276 / 0.83212 | 5.945 / 7.269 / 9.012 |
| the same | schematic | ff_hot | 1 / 1 / 1 | 1.4226 / 1.3874 / 1.3465 | 11.774 / 14.426 / 17.944 |
| `signoff sim signoff/pucker_bias.toml loopbreak --corner tt,ss_cold,ff_hot -j 2` | blocks 1 to 3 extracted | tt | 1 / 1 / 1 | 1.1137 / 1.0888 / 1.0600 | 8.160 / 9.975 / 12.373 |
| the same | blocks 1 to 3 extracted | ss_cold | 1 / 1 / 1 | 0.87069 / 0.85270 / 0.83205 | 5.949 / 7.273 / 9.018 |
| the same | blocks 1 to 3 extracted | ff_hot | 1 / 1 / 1 | 1.4226 / 1.3874 / 1.3465 | 11.774 / 14.426 / 17.945 |

Rows one_crossing and crossing_stable (and their _schematic rows) met at the three corners; the
extracted run is "met on the schematic", pb_casbias, pb_mirrors, pb_ztc and pb_wake being schematic.

### The fitted model's decks on the new pins

**The model bench printed no figure at tt.** `signoff sim signoff/pucker_bias.toml model --corner tt`
(schematic of pb_casbias, pb_mirrors, pb_ztc, pb_wake; blocks 1 to 3 extracted): the transistor runs
passed, the fitted model's deck stopped on "singular matrix: check node rdy". Cause: pb_model.va had
the old pins, so in the fixture rdy hung on Cl_rdy alone and nothing drove pd's load or itc. Fix: the
model takes pb_top's pins (pd, itc, rdy); rdy is driven through 10 kohm, itc follows its own law (below).

**itc was not settled in a temperature run at ss_cold.** Scratch run of the bench (schematic leaves,
ss process, 1.7 V, 125 C run): "itc in window 1 is not settled (7.1878 then 7.1951 uA)". Cause: the step
from code 8 to code 0 restarts the wake-up timer, so every output is dumped from 30.1 to 38.6 us and
comes back with 4 us left in a 15 us window. The same happens at tt (dumped 8 to 9 us after the steps
to code 0 and to 1.70 V), inside the window there. Fix: every window lasts 30 us. Not mended and
not judged: whether a trim step should drop rdy for a full timer; the trip is probably the
supply detector seeing vref move with the code before the core follows (not traced).

**The ac run's operating point had every output off at ss_cold.** `signoff sim
signoff/pucker_bias.toml model --corner tt,ss_cold,ff_hot -j 2` (blocks 1 to 3 extracted): at ss_cold
"tr ac: outputs not positive"; the .op fell through gmin and source stepping to the transient op and
returned the outputs at 0.76 nA. Cause: ngspice's transient op runs 10 us by default, and the wake-up
takes longer at ss_cold, so the op ends with en low and the outputs in their dumps (before the modes
the op ended at the core's point). It is the operating point of design review V1, now also reached
only by the fallback. Fix: the ac deck sets `optran 1 1 1 100n 200u 0`, a transient op long enough
for a whole wake-up and the settling after it; its outputs are still held to the main run's settled
code-8 window within 0.1%. A first try at 50 us failed that hold at ss_cold (7.2560 against 7.2755 uA,
0.27% low, the start-up not settled); the same deck at 200 us gave 7.27548 uA (scratch rerun).

### The model with modes

pb_model.va gains pd, itc and rdy (doc/model.md). itc: itnom (1 + kc1 dT + kc2 dT^2) / rho^pitc with
its own supply slope, the sinks' knee and ripple, fitted from the transistors as the core's law is;
model_agreement's held-out windows now include itc. pd and rdy: one state x through ddt, tw dx/dt =
(1 - pd) - x, emptied 100 times faster in power-down; the outputs are released at x = sen and rdy at
x = srdy = 0.5. tw and sen come from a transistor wake run (pd falling at 30 us after a power-down held
from the supply ramp), so the model's rdy_us equals the transistors' rdy_tr_us by construction.

| run | leaves | corner | agree_pct (worst window) | itc worst held-out (%) | fit_pct | rdy_us / rdy_tr_us | drift_ppm_per_c |
|---|---|---|---|---|---|---|---|
| `signoff sim signoff/pucker_bias.toml model --corner ss_cold,tt -j 2` | blocks 1 to 3 extracted | tt | 0.5149 (itc, 125 C, code 15) | 0.5149 | 0.2408 | 12.876 / 12.876 | 2401.9 |
| the same | blocks 1 to 3 extracted | ss_cold | 0.7073 (itc, 125 C, code 15) | 0.7073 | 0.2947 | 15.699 / 15.699 | 2408.7 |
| `signoff sim signoff/pucker_bias.toml model --corner ff_hot` | blocks 1 to 3 extracted | ff_hot | 0.7659 (itc, -40 C, code 0) | 0.7659 | 0.2261 | 10.542 / 10.542 | 2396.4 |
| earlier scratch runs (15 us windows, schematic leaves): tt 0.5104, ff_hot 0.7641, ss_cold no figure (itc unsettled, above) | | | | | | | |

model_agreement is met at the three corners; the worst held-out window is itc's each time (at 125 C and code 15 at
tt and ss_cold, at -40 C and code 0 at ff_hot); the four main outputs agree better. Fitted at tt: itnom 9.870 uA, kc1 -2.72e-5/K, kc2
-2.42e-7/K2, pitc 1.0965, sitc 8.4e-4/V, tw 18.58 us, sen 0.4710; at ss_cold: itnom 8.917 uA, kc1
-8.44e-5/K, kc2 -3.92e-7/K2, pitc 1.0766, tw 22.65 us, sen 0.4709. Outputs released after pd falls:
11.830 us at tt, 14.419 us at ss_cold (transistors; the model within 1 ns). The wake bench's own figure,
`signoff sim signoff/pucker_bias.toml wake --corner tt` (blocks 1 to 3 extracted), is rdy_us 12.917
against the model bench's 12.876 (its transistor wake run) and the model's 12.876.

The planted fault trim_bit1_wrong_tap, applied by hand to a scratch copy of the tree (`make layout
model`, then `signoff sim signoff/pucker_bias.toml model --corner tt`, before the 200 us transient op):
agree_pct 12.042, so model_agreement still sees it. The fault check itself (`signoff run`) was not run.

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

## The modes repaired: the false root, the overshoot at bounded steps, the operating point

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

### Both refusals cured

The two cures above are made (commit 839bb41). A trip inside a fine span takes that span again with the clock four times finer (0.25 us), refused
only if it strikes there too; a pass stopped at its timepoint limit after pb_thr has left the rails is
judged up to there and the trip refined, while one stopped with pb_thr on the rails (an oscillating
circuit) is still refused. Rerun of the two refused samples with their own header and netlist
(`python3 -m pucker_bias.loopbreak --vdd 1.7 --codes 8` and `--codes 0` in scratch folders, the sign-off
command's .spiceinit): ss_cold sample 10, code 8, took its span again at 0.25 us in pass 3 and gave one
stable crossing; sample 5, code 0, refined the stop by count in pass 2 and gave one stable crossing at
0.87311 V, isrc0 5.7454 uA, after three passes. The whole record was then rerun (doc/records/loopbreak_mismatch.md).

The trim codes now run side by side, one ngspice process each, so a corner of the loop-break benches
takes as long as its slowest code rather than the sum.

### The rails check on pb_thr (design review X1)

res_xhigh_po's body resistance, r0*(1.1228 - 0.1228*sqrt(1 + (1.304*Efac*|V|)^2)), is zero near 550 V
across a w=0.35 l=56.2 unit and negative beyond. ngspice lands on that root when many nodes move within
one step, and a bench on it prints figures of a circuit that does not exist. benches/rails.ctl is
included after every op and every tran of each deck that holds pb_thr, before the deck prints a figure:

| check | where | limit |
|---|---|---|
| rails | rt, r1 to r7, nd of pb_thr and its ithr node, every saved point | -rails_margin_v to v(vdd) + rails_margin_v |
| band | nd | nd_min_v to nd_max_v |
| band | the guard's ithr diode, v(vdd) - v(ithr) | ithr_dio_min_v to ithr_dio_max_v |

The band is read only where the threshold branch is on and settled: at an op with pd low, and at the
instants each deck names (`set band_at`), where pd is low and the supply has been at its value for some
microseconds. Power-down cuts the branch, so pd_idle names none. On a trip the check prints the node,
its first value outside and its time, the farthest value, and `quit 1`; a node or instant that cannot be
read (a failed op leaves no vectors) counts as a trip. signoff then prints `BENCH CORNER: ngspice: exit
code 1` and the row `not measured: 1 of 1 runs gave no value`; no figure of that run is printed, since
each deck runs the check before its first `print` or `meas`.

| deck | pb_thr | ithr | band instants |
|---|---|---|---|
| wake | xdut.xthr | xdut.ithr | op; 40 us |
| ramp_fast, ramp_code | xdut.xthr | xdut.ithr | op; 101 us |
| ramp_slow | xdut.xthr | xdut.ithr | op; 1.1 ms |
| brownout | xdut.xthr | xdut.ithr | op; 4.9, 49, 100 us |
| pd_cycle | xdut.xthr | xdut.ithr | op; 4.9, 249, 314, 360 us |
| detector | xdut.xthr | xdut.ithr | op; 4.9, 250 us |
| release_high, release_low | xdut.xthr | xdut.ithr | 49, 155 us |
| supply | xdut.xthr | xdut.ithr | 61 us |
| pd_idle | xdut.xthr | xdut.ithr | none (pd high) |
| psrr, psrr_code, mismatch | xdut.xthr | xdut.ithr | each op |
| itc_temp | xdut.xthr | xdut.ithr | each op (13 temperatures) |
| leak | xthr | ithr | 61 us |
| fvf_step | xthr | ithr | both ops; 12 us of both runs |
| thr_ithr (signoff/pb_thr.toml) | xdut | ithr (the bench's diode) | 20 us |

core_alone, core_branch and guard_decide hold no pb_thr. op.sp and op_pd.sp hold pb_top but are not
changed here (see Open).

#### Failure: a dead supply holds the chain above it

Cause: pd_cycle turns the supply off for 10 us (1 us edges) with pd high. The chain keeps its charge:
rt to nd sit at 0.245 V (tt) and 0.336 V (ss_cold) while the pin's vdd is 0.02 to 0.09 V, since nd's
diode is deep in weak inversion and the only other path is rt's drain junction, forward biased by
0.3 V at -40 C. That is physical, and with rails_margin_v = 0.2 the check voided pd_cycle at tt and
ss_cold. Fix: rails_margin_v = 0.5, 0.16 V above the worst healthy case. The root's signatures seen so
far are far beyond it (rt 1.34 V over a 1.70 V supply, -494 V, 4e10 V); nd at 2.25 V over 1.70 V (0.55 V)
would be caught by both the rails and the band.

#### Figures

Healthy: every deck in the table at tt, ss_cold and ff_hot passes. Command: `signoff sim
signoff/pucker_bias.toml ramp_slow brownout pd_cycle ramp_fast wake itc_temp psrr detector release_high
release_low fvf_step supply leak pd_idle mismatch --corner tt,ss_cold,ff_hot -j 2` (pb_core, pb_thr,
pb_guard extracted, the other four blocks on their schematics), and `signoff sim signoff/pb_thr.toml
thr_ithr --corner tt,ss_cold,ff_hot -j 2` (extracted). Band values read by the check:

| corner | nd at the op (V) | ithr diode at the op (V) | nd, all readings (V) | ithr diode, all readings (V) |
|---|---|---|---|---|
| tt | 0.412 | 0.516 | 0.348 to 0.462 | 0.353 to 0.632 |
| ss_cold | 0.473 | 0.700 | 0.356 to 0.474 | 0.417 to 0.703 |
| ff_hot | 0.342 | 0.297 | 0.341 to 0.454 | 0.292 to 0.570 |
| band | | | 0.15 to 0.8 | 0.15 to 0.9 |

"All readings" spans itc_temp's 13 temperatures and the 30 mismatch samples. Least margins: the diode
0.14 V over its floor at ff_hot, 0.20 V under its ceiling at ss_cold; nd 0.19 V and 0.33 V.

Mismatch at ss_cold (30 samples, no row there): 7 samples print `Error: ... out of range for ^` in
res_xhigh_po's body source during the op's source stepping, and signoff voids them; in sample 20 the op
left no vectors and the check said `rails: 0 of 11 nodes and instants could be read`. The same 7
samples fail on the tree before this change.

Trip, provoked (scratch deck, not kept): pb_top with pg held at 0 V, the supply ramped over 0.5 s in
0.1 s steps as the loop-break sweep's opening ramp (gear, gmin and abstol 1e-15, uic), at ss_cold:

    rails: xdut.xthr.rt leaves the rails at 0.121264 s at -881.873 V (vdd 0.410989 V), farthest -1037.83 V at 0.125134 s
    rails: xdut.xthr.r1 leaves the rails at 0.121264 s at 1.27899E+06 V (vdd 0.410989 V), farthest 6.7021E+11 V at 1 s
    ... r2 to r7 alike ...
    rails: xdut.xthr.nd leaves the rails at 0.121264 s at -0.967682 V (vdd 0.410989 V), farthest -0.967701 V at 0.121268 s
    rails: at 1 s nd at -0.967685 V, ithr diode at 0.101323 V
    rails: nd or the ithr diode outside its band (0.15 to 0.8 V, 0.15 to 0.9 V)
    rails: no figure from this run

signoff printed `steps ss_cold: ngspice: exit code 1` and `row steps_fig, not measured: 1 of 3 runs
gave no value`. The same deck at 10 ms steps, and at tt and ff_hot in 0.1 s steps, stays on the
physical root and passes. A scratch copy of release_low with nd_max_v = 0.3 gave `tight ss_cold:
ngspice: exit code 1` and no figure.

### The overshoot at bounded steps (design review X4)

The peak of a hand-over (the outputs released from their dumps to the pins) read differently with the
transient's time points. Each bench that prints an overshoot (wake, ramp_fast, ramp_slow, brownout,
ramp_code) now runs its transient twice:

1. the deck's transient as before; benches/handover.ctl finds each rise of en after tho and the rise of
   rdy that follows, and sets windows: from 50 ns before en's rise to 100 ns after rdy's, or 3 us after
   en's rise when rdy comes later, a later rise of rdy getting a window of its own;
2. the same transient with an isolated source, vbp, given a PWL point every 1.5 ns over each window
   (`alter @vbp[pwl] = vector`). ngspice lands on each point and cuts its step after it, so the steps
   there are about 0.8 ns.

ready.ctl then checks, on the second run, that the largest step inside each window is at most 1 ns
and that every rise of en and rdy after tho lies inside a window, or prints no overshoot figure. Every
figure of these decks comes from the second run. Beside overshoot_pct it prints the charge onto each
pin above its reference inside the windows, the integral of max(i - iref, 0), in fC: q_isnk0_fc,
q_isnk1_fc, q_isrc0_fc, q_isrc1_fc, q_itc_fc, and the worst, overshoot_fc. Breakpoints every 1 ns
give steps of about 0.53 ns at the same number of points a breakpoint, so 1.5 ns costs a third less.
A vector of 24000 values was taken by `alter` in a test deck; the longest here is about 7700 (ramp_slow at ss_cold).

The overshoot is now counted from tho, the start of the hand-overs: ramp_slow from 0.5 ms (it was
1 ms, after every hand-over of the 1 ms ramp, so it never saw one), brownout from the start (it was
62 us, after the second dip).

#### Failures and fixes

- First cut: the windows were counted from the values in memory and the breakpoints from their printed
  form, so the PWL's last point fell back to 0 s (`vbp has non-increasing PWL time points`). Fix: both
  counted from the printed values.
- A window from en's rise to rdy's rise is 348 us long on ramp_slow at ss_cold (en at 0.624 ms, rdy at
  0.969 ms), 230000 points. Fix: 3 us after en's rise when rdy comes later, rdy's rise its own window.

#### Figures

Command: `signoff sim signoff/pucker_bias.toml ... --corner tt,ss_cold,ff_hot -j 2` as above (pb_core,
pb_thr, pb_guard extracted). Largest step inside the windows 0.771 to 0.798 ns in every run.
A scratch copy of wake with the breakpoints taken away again before its second run printed `hand-over
windows (s): 1.6002E-05 1.8044E-05; largest step inside them 20 ns` and `no overshoot figure: a step
inside a hand-over window is longer than 1 ns` at tt; signoff read its row as not measured.

| bench | corner | overshoot_pct | before (%) | overshoot_fc | isnk0, isnk1 (fC) | isrc0, isrc1 (fC) | itc (fC) |
|---|---|---|---|---|---|---|---|
| wake | tt | 0.332 | 0.522 | 15.6 | 15.6 | 0.95 | 4.75 |
| wake | ss_cold | 0.348 | 0.469 | 12.4 | 12.4 | 2.08 | 2.55 |
| wake | ff_hot | 1.557 | 0.574 | 34.4 | 34.4 | 4.04 | 14.6 |
| ramp_fast | tt | 0.333 | 0.334 | 15.7 | 15.7 | 1.01 | 4.77 |
| ramp_fast | ss_cold | 0.348 | 0.363 | 12.4 | 12.4 | 2.04 | 2.51 |
| ramp_fast | ff_hot | 1.541 | 0.558 | 34.5 | 34.5 | 3.88 | 14.8 |
| ramp_slow | tt | 0.194 | 0.006 | 5.91 | 5.91 | 0.02 | 0.13 |
| ramp_slow | ss_cold | 0.298 | 0.030 | 10.5 | 10.5 | 1.36 | 1.00 |
| ramp_slow | ff_hot | 1.192 | 0.004 | 2.50 | 2.50 | 0 | 1.57 |
| brownout | tt | 0.641 | 1.542 | 19.3 | 19.3 | 0.64 | 5.12 |
| brownout | ss_cold | 0.653 | 1.906 | 24.0 | 24.0 | 4.19 | 4.72 |
| brownout | ff_hot | 1.515 | 1.203 | 22.8 | 22.8 | 1.64 | 10.4 |

"Before" is the same bench on the tree before this change (20 ns steps in wake and ramp_fast, 1 us in
ramp_slow, counted after 1 ms, 100 ns in brownout, counted after 62 us). The rows wake_overshoot,
ramp_fast_overshoot and ramp_slow_overshoot (2%) are met at the three corners.

ramp_code (benches/crossings.toml, outside CI; run here through a scratch configuration of the three
locked corners, `--at trim_code=0,15`):

| corner | code | overshoot_pct | overshoot_fc | isrc0, isrc1 (fC) | itc (fC) | rdy_err_pct |
|---|---|---|---|---|---|---|
| tt | 0 | 0.439 | 18.5 | 1.58 | 5.93 | 1.11 |
| tt | 15 | 0.259 | 13.5 | 0.76 | 3.85 | 0.72 |
| ss_cold | 0 | 0.431 | 12.9 | 2.88 | 2.87 | 0.29 |
| ss_cold | 15 | 0.277 | 12.0 | 0.46 | 1.86 | 0.21 |
| ff_hot | 0 | 2.001 | 44.3 | 6.72 | 19.2 | 3.74 |
| ff_hot | 15 | 1.186 | 25.3 | 1.95 | 10.8 | 2.45 |

The worst charge is on the sinks in every run (overshoot_fc equals q_isnk0_fc and q_isnk1_fc). ramp_code
has no overshoot row; at ff_hot, code 0, it reads 2.0006%.

In wake and ramp_fast at ff_hot the peak is not the hand-over but rdy's rising edge, 100 ns before
the window's end: in wake (rdy at 15.8146 us) isnk0 and itc step up 1.4 and 1.6% and isrc0 down 3.06% for about 3 ns
(below -2% from 15.8152 to 15.8179 us, read from wake.dat of the second run); ramp_fast's peak, 1.40%
on isnk0, lies 6 ns after its rdy. With 20 ns steps that edge fell between points. The rows
that read any error while rdy is high now miss at ff_hot: wake_rdy_error 3.06% (0.99% before),
ramp_fast_rdy_error 3.04% (1.01%), brownout_rdy_error 3.14% (1.17%); tt and ss_cold stay under 1.01%.
The step moves with rdy's edge and is resolved by four points or more; its path into the outputs is
not traced here (the circuit is outside this work).

After en's rise the pins first carry current the wrong way: in wake at ff_hot isnk0 and itc reach -2.2
times their reference and isrc0 -1.5 times, for about 0.4 us (14.004 to 14.39 us for isnk0). Neither
figure counts it: both read the excess above the reference.

Run time at ss_cold, one `signoff sim` a bench, two at once on a shared machine:

| bench | before (s) | after (s) |
|---|---|---|
| wake | 22.0 | 53.1 |
| ramp_fast | 36.5 | 71.9 |
| ramp_slow | 20.9 | 80.5 |
| brownout | 33.9 | 86.7 |
| pd_cycle | 50.6 | 41.3 |
| itc_temp | 55.6 | 60.2 |
| psrr | 53.8 | 61.9 |
| detector | 31.0 | 30.7 |
| release_high | 13.9 | 14.7 |
| release_low | 14.6 | 19.2 |
| supply | 9.4 | 8.9 |
| pd_idle | 8.0 | 9.9 |
| fvf_step | 75.4 | 84.2 |
| leak | 9.3 | 10.6 |
| mismatch (30 samples) | 56.6 | 96.7 |

The four overshoot benches add about 180 s at ss_cold. The rails check is a few vector operations a
run; the other decks differ by -9 to +40 s, which the shared machine's load does not let this
comparison resolve. All fifteen at three corners took 15.6 min on two cores
(30.5 min of CPU).

### Open after the bench change

- op.sp and op_pd.sp now include the rails check after their op (`set band_at = ( 0 )` with pd low,
  `( -1 )` with pd high; op.ctl).
- psrr at the crossing tt_reslow (signoff/pucker_bias_crossings.toml, run in CI) prints `Error:
  4.01343e+202, 2 out of range for ^` from res_xhigh_po's body source during the op's stepping and gets
  no value for rejection_dc; the final op is on the physical root (the rails check passes) and the tree
  before this change gives the same error. Listed in signoff/pending under the row's key.
- rdy's edge at ff_hot, above: traced and mended in pb_wake (below, "wake_rdy_error at ff_hot with 1 ns
  steps" and "The keeper's gate on a slowed copy of rdy").

### The restored cures held to their rows

Commit 1477503 (ordered release and the detector's reference cure restored), blocks 1 to 3 extracted,
blocks 4 to 7 schematic: `signoff sim signoff/pucker_bias.toml BENCH --corner tt,ss_cold,ff_hot -j 2`
for every bench but loopbreak, loopbreak_schematic and model; mismatch at tt (30 samples). Figures are
tt / ss_cold / ff_hot.

| row | limit | figure | |
|---|---|---|---|
| wake_overshoot | <= 2 % | 0.52 / 0.47 / 0.57 | met |
| ramp_fast_overshoot | <= 2 % | 0.33 / 0.36 / 0.56 | met |
| ramp_slow_rdy_error | <= 2 % | 0.99 / 0.60 / 0.94 | met |
| ramp_slow_rdy_above_trip | >= 1.5 V | 1.631 / 1.652 / 1.647 | met |
| wake_timer | <= 12 us | 9.54 / 11.46 / 7.76 | met |
| wake_running_current | <= 2 uA | 1.22 / 1.08 / 1.37 | met |
| wake_rdy, wake_settle | <= 20 us | 12.9 / 15.1 / 10.8; 12.1 / 14.0 / 10.3 | met |
| wake_early, wake_rdy_error, wake_core_error | <= 2 % | worst 0.54, 0.99, 0.37 (ff_hot) | met |
| wake_timer_margin | >= 0 us | 2.89 / 5.22 / 1.47 | met |
| ramp_fast_rdy_error, ramp_fast_core_error | <= 2 % | worst 1.01, 0.37 (ff_hot) | met |
| ramp_slow_overshoot, ramp_slow_core_error | <= 2 % | worst 0.030, 0.083 | met |
| settle_ramp_1us / 1ms / release_high / release_low | <= 20 us | worst 15.2 / 0 / 14.2 / 12.7 (ss_cold) | met |
| function_corners_low / high | >= 5 / <= 20 uA | 7.273 / 14.428 | met |
| rejection_dc (code 8) | >= 40 dB | 56.3 / 50.0 / 60.9 | met |
| rejection_1mhz (code 8) | >= 26 dB | 32.0 / 29.2 / 34.7 | met |
| rejection_10mhz (stretch) | >= 12 dB | 14.5 / 11.91 / 17.3 | missed at ss_cold (12.2 at 25b1327) |
| rejection_dc_code0 / code15 | >= 40 dB | worst 48.6 / 49.9 (ss_cold) | met |
| rejection_1mhz_code0 | >= 26 dB | 29.8 / 26.25 / 33.0 | met, 0.25 dB of margin |
| rejection_1mhz_code15 | >= 26 dB | 32.7 / 29.05 / 35.7 | met |
| rejection_itc_dc / 1mhz | >= 40 / 26 dB | worst 49.2 / 28.7 (ss_cold) | met |
| pd_cycle (six rows) | <= 20 us | worst 15.7 (in-ramp rdy, ss_cold) | met |
| brownout settle (0.9 V, 1.2 V) | <= 20 us | 7.8 / 9.2 / 6.5; 7.4 / 9.1 / 6.1 | met |
| brownout_rdy_error, brownout_core_error | <= 2 % | 0.55 / 1.00 / 1.17; worst 0.050 | met |
| brownout rdy drops, timer resets (four rows) | 1 | 1 at every corner | met |
| detector_trip / release / hysteresis | 1.5-1.7 V / < 1.7 V / >= 30 mV | 1.569 / 1.588 / 1.585; 1.615 / 1.635 / 1.632; 46.7 / 47.2 / 47.2 | met |
| pd_supply_current (tt, ss_cold), _hot | 100 / 2000 nA | 0.64 / 0.19; 196 | met |
| pd_output_current | <= 10 nA | worst 0.22 (ff_hot) | met |
| corrective_leakage | <= 1 % | worst 0.00028 | met |
| guard_loop_overshoot | <= 20 % | worst 9.6 | met |
| mismatch_sink / source (tt) | <= 1 % | 0.63 / 0.45 | met |
| supply_current (tt) | <= 100 uA | 37.7 | met |
| itc_tempco (tt), itc_tempco_corners | 100 / 200 ppm/C | 36.6; 97.7 / 39.5 | met |
| vref band | 0.576 to 0.624 V | 0.5971 to 0.6062 | met |
| trimmed_low / high, itc_trimmed | 9.5 to 10.5 uA | 9.975 to 10.141; 9.67 to 10.31 | met |
| op_converges_pd_low (code 8) | 1 | 1 / no value / 1 | missed at ss_cold (below) |
| op_converges_pd_high (code 8) | 1 | 1 / 1 / 1 | met |

With `--corner` the tt-only rows function_typical_low and high and the tt and ss_cold row
pd_supply_current are also judged at the other corners, where they read as missed; at their own corners
they are met. core_alone gives no figure on this configuration (its `@m` probes need the schematic);
it has no row here.

The four rows that had been open (wake_overshoot, ramp_fast_overshoot, ramp_slow_rdy_error,
ramp_slow_rdy_above_trip) are met at the three corners. Nothing in blocks 4 to 7 was changed for them.

**The 10 MHz stretch figure at ss_cold is below 12 dB** (11.91 dB; 12.2 dB before the cures). It is a
stretch row and gates nothing; no cure was tried.

#### Overshoot with 1 ns steps

Scratch copy of benches/wake.sp with `tran 1n 40u 0 1n` (the largest step 1 ns over the whole run),
through a scratch copy of the configuration, `signoff sim build/scratch/step1n/pb.toml wake --corner
tt,ss_cold,ff_hot -j 1`, tree 1477503:

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| wake.overshoot_pct | 0.33 | 0.35 | 1.53 | <= 2 |
| wake.rdy_err_pct | 0.92 | 0.23 | 3.05 | <= 2, missed at ff_hot |
| wake.early_pct | 0.13 | 0.21 | 1.20 | <= 2 |
| wake.timer_us | 9.55 | 11.47 | 7.75 | <= 12 |

With 1 ns steps the overshoot stays inside 2%, but the worst error while rdy is high at ff_hot reads
3.05% against 0.99% with the deck's own steps: an excursion after rdy that the deck's 20 ns steps do
not resolve. Its mechanism was not traced in the time (the waveforms are in the scratch run folder). The
same check of ramp_fast at 1 ns (101 us, about three times the wake run) was not run in the time.

### Operating point at codes 0, 8 and 15 (design review X3, V1)

benches/op.sp and op_pd.sp take a parameter trim_code (the bits as in benches/psrr_code.sp); the rows
op_converges_pd_low and op_converges_pd_high have `at = {trim_code = [0, 8, 15]}`, so each code is a run
of its own. `signoff sim signoff/pucker_bias.toml op op_pd --corner tt,ss_cold,ff_hot -j 2`, tree
1477503 with this bench change, blocks 1 to 3 extracted:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| pd low, codes 0 / 8 / 15 | 1 / 1 / 1 | no point at any code | 1 / 1 / 1 |
| pd high, codes 0 / 8 / 15 | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 1 |

On this tree code 8 fails at ss_cold too (README's 1 / 1 / 1 is from 25b1327, before the cures).

#### Diagnosis on this tree

Scratch replays of the op deck (build/scratch/op, the same header and extracted cells as signoff's
run, `optran 1 1 1 0 1u 0`), ss_cold, code 8, pd low:

| variant | result |
|---|---|
| this tree | no point: dynamic gmin, true gmin and source stepping fail (source stepping stops at 0.542 V) |
| blocks 4 to 7 of 25b1327 | converges by source stepping |
| this tree, pb_mirrors of 25b1327 | fails |
| the detector's tail back on vdd, XNv removed | fails |
| XNv removed alone; XNk, XPtie or XNh removed | fails |

So the cures did not bring in a new failure mechanism: the point stood by source stepping's luck before
them. A quasi-static ramp of every source (0 to 1 over 1 s, from rest, the path source stepping
follows) shows why: the core stays dead up to 0.62 V, the corrective then pulls pg, and at 0.651 to
0.654 V the core jumps (pg 0.34 to 0.012 V, ng 0.107 to 0.528 V): a fold, identical with the blocks of
25b1327.

#### Attempts

**Attempt 4, a pull-down on pg** (10 Mohm from pg to vss in pb_mirrors, scratch): the fold moves down to
0.39 V, the core's own loop taking off through its cascode replicas, which no port of pb_core reaches;
the op still fails. Not kept.

**Bench settings, not cures**: `.options itl1=500`, `itl1=1000 gminfactor=3`, `itl6=500 srcsteps=200`,
`gminfactor=2`: all fail. A nodeset on pg; on pg, icopy and ithr; on 13 nodes of blocks 1 to 7; on
pb_thr's chain (rt, r1 to r7, nd) with and without pg: all fail. A nodeset of all 398 nodes at the
transient op's point converges by Newton at once.

**Attempt 5, pb_casbias without its second loop.** The vcn branch's cascode XPAC had its gate on vcp,
and vcp is made from vcn: a second self-biased loop with its own dead state (vcn low, vcp at vdd), held
off only by the start-up device XPST. The vcn strings taken straight to vcn, XPAC, XPST and XNST
removed: the op converges without the fallback at all 18 cases (codes 0, 8, 15, pd low and high, three
corners, `signoff sim ... op op_pd`), and pd low on the schematic at all nine (scratch). Other rows,
same command over every bench (tt / ss_cold / ff_hot):

| row | before | with attempt 5 |
|---|---|---|
| rejection_dc (code 8) | 56.3 / 50.0 / 60.9 | 53.5 / 47.8 / 58.1 |
| rejection_dc_code0 | 55.3 / 48.6 / 58.4 | 52.6 / 46.6 / 58.1 |
| rejection_1mhz_code0 | 29.8 / 26.25 / 33.0 | 29.9 / 26.36 / 33.0 |
| rejection_10mhz (stretch) | 14.5 / 11.91 / 17.3 | 14.5 / 11.92 / 17.3 |
| ramp_slow_rdy_error | 0.99 / 0.60 / 0.94 | 0.33 / **2.07** / 0.71 |
| ramp_slow_core_error | 0.047 / 0.031 / 0.083 | 0.022 / 0.318 / 0.037 |
| wake_overshoot | 0.52 / 0.47 / 0.57 | 0.33 / 0.37 / 0.54 |
| isrc0, code 8 (uA) | 9.975 / 7.273 / 14.426 | 9.980 / 7.281 / 14.430 |

Every other row stays met. Cause of the miss: without the cascode the vcn branch's pmos strings have
the supply across them, so vcn, and the sinks' mains' Vds that it sets, follow the supply; on the 1 ms
ramp rdy rises at 1.651 V, 50 mV under the final supply, and the sinks are then 2% low at ss_cold.
Strings of three units (three strings, the same current) gave 2.29%: the loss is headroom, not output
resistance. Not kept: pb_casbias is unchanged.

#### State

V1 and X3 stay open: pd low at ss_cold has no point without the transient fallback at codes 0, 8 and
15; pd high converges everywhere. Best figure: attempt 5, all 18 cases met, at the cost of
ramp_slow_rdy_error at ss_cold (2.07%). The cure to try next keeps a cascode on the vcn branch with a
gate that does not come from vcn (a bias from pg alone). Since no tree converges at ss_cold, no deck's
`optran` line was changed; the scratch decks with the fallback off (build/scratch/nofb) were not run to
the end. The decks of pucker_bias/trim.py and model.py (model.py's `optran 1 1 1 100n 200u 0`) share the
macro's op and were not edited.


### Attempt 6: pb_casbias with a cascode and no loop of its own (design review X3, V1)

The vcn branch keeps its cascode XPAC, whose gate now comes from vcq: a copy of the vcn and vcp
branches at half width and half current (one string of two pg units into a half-width vcn stack, mirrored
into a half-width vcp stack), uncascoded. vcq hangs on pg alone, vcp is made from vcn as before, so no
node of the block feeds back to its own bias and the start-up device XPST with its switch XNST are gone.
Power-down adds XNPQ (vb to vss) and XPPQ (vcq to vdd). The block draws 7.5 uA at tt (5 before; budget
12), 10.8 uA at ff_hot.

A first variant (6a, scratch only) kept XPAC on vcp and made the vcp branch's sink from its own pg copy
into an nmos diode: it converged everywhere too, but vcp's current then followed the supply and DC
rejection fell to 47.8 dB at ss_cold (50.0 before) and 1 MHz at code 0 to 26.18 dB. With vcq only
XPAC's gate follows the supply, and XPAC's gate barely moves the vcn branch's current.

Commit 115a652, blocks 1 to 3 extracted, blocks 4 to 7 schematic:
`signoff sim signoff/pucker_bias.toml BENCH --corner tt,ss_cold,ff_hot -j 2` for every bench but
loopbreak, loopbreak_schematic and model, and mismatch at tt (30 samples). tt / ss_cold / ff_hot:

| row | limit | before (1477503) | attempt 6 | |
|---|---|---|---|---|
| op_converges_pd_low, codes 0 / 8 / 15 | 1 | 1 / no point / 1 | 1 at all nine | met |
| op_converges_pd_high, codes 0 / 8 / 15 | 1 | 1 at all nine | 1 at all nine | met |
| rejection_dc (code 8) | >= 40 dB | 56.3 / 50.0 / 60.9 | 56.1 / 49.96 / 61.0 | met |
| rejection_dc_code0 / code15 (ss_cold) | >= 40 dB | 48.6 / 49.9 | 48.5 / 49.8 | met |
| rejection_1mhz (code 8) | >= 26 dB | 32.0 / 29.2 / 34.7 | 32.1 / 29.25 / 34.8 | met |
| rejection_1mhz_code0 | >= 26 dB | 29.8 / 26.25 / 33.0 | 29.9 / 26.32 / 33.1 | met, 0.32 dB of margin |
| rejection_1mhz_code15 | >= 26 dB | 32.7 / 29.05 / 35.7 | 32.8 / 29.13 / 35.7 | met |
| rejection_10mhz (stretch) | >= 12 dB | 14.5 / 11.91 / 17.3 | 14.5 / 11.92 / 17.3 | missed at ss_cold, as before |
| rejection_itc_dc / 1mhz (ss_cold) | >= 40 / 26 dB | 49.2 / 28.7 | 49.2 / 28.8 | met |
| supply_current (tt) | <= 100 uA | 37.7 | 40.2 | met |
| mismatch_sink / source (tt) | <= 1 % | 0.63 / 0.45 | 0.61 / 0.38 | met |
| ramp_slow_rdy_error | <= 2 % | 0.99 / 0.60 / 0.94 | 0.35 / **2.79** / 0.71 | artifact at ss_cold (below) |
| ramp_slow_core_error | <= 2 % | 0.047 / 0.031 / 0.083 | worst 0.48 (ss_cold) | met; the same artifact |
| ramp_fast_overshoot | <= 2 % | 0.33 / 0.36 / 0.56 | 0.60 / 0.39 / 0.40 | met |
| wake_overshoot | <= 2 % | 0.52 / 0.47 / 0.57 | 0.55 worst (ff_hot) | met |
| wake_rdy_error | <= 2 % | 0.99 (ff_hot) | 0.98 (ff_hot) | met |
| brownout_rdy_error | <= 2 % | 0.55 / 1.00 / 1.17 | 0.75 / 1.42 / 1.17 | met |
| pd_supply_current (tt, ss_cold), _hot | 100 / 2000 nA | 0.64 / 0.19; 196 | 0.65 / 0.19; 199 | met |
| pd_output_current | <= 10 nA | 0.22 | 0.22 | met |
| isrc0, code 8 (uA) | | 9.975 / 7.273 / 14.426 | 9.975 / 7.273 / 14.426 | |

Every other row of the run is met with figures within a few tenths of the table above (settle, wake,
pd_cycle, brownout, detector, trim, itc, vref, leakage, guard rows). The operating point converges by
dynamic or true gmin stepping in 17 of the 18 cases; tt code 8 pd low needs source stepping.
With `--schematic` (`signoff sim ... op op_pd --corner tt,ss_cold,ff_hot --schematic -j 1`) all 18
converge as well, by Newton, dynamic or true gmin.

Margins at 1.7 V, 125 C, code 8 (scratch copy of the op deck through a scratch configuration,
`--at temp=125 --at vdd=1.7`, and a corner ss, res low, 125 C, 1.7 V): source cascode XPC0 0.091 V above
its Vdsat at ff and 0.125 V at ss, res low (0.091 and 0.125 V before), sink mains 0.117 V, sink cascodes
0.26 to 0.30 V. XPAC, inside the block, keeps 0.082 V at ff and 0.042 V at ss, res low (0.073 and 0.042 V
before); it holds the vcn branch's current, not an output path.

#### ramp_slow_rdy_error at ss_cold is trapezoidal ringing

The run's nodes (scratch copy of benches/ramp_slow.sp writing vcn, vcp, vcq, ng, y0, en, enb, dk0 and
the cascode and pin currents, `signoff sim build/scratch/a6/pb.toml rs_dbg --corner ss_cold`): every bias
node is flat through the ramp, but the sink pin current alternates from one time point to the next
(7.07, 7.47, 7.10, 7.42 uA against 7.276 uA) while the supply ramps, and the alternation stops on the
point where the ramp ends. The deck's largest step is 1 us; trapezoidal integration at that step keeps a
stiff node's response alternating and undamped. The same deck with the original pb_casbias alternates
too (7.23 / 7.30 uA, 0.60%); attempt 6 only changes the amplitude. Same tree, ss_cold:

| deck variant | rdy_err_pct | core_en_err_pct |
|---|---|---|
| as committed (trapezoidal, largest step 1 us) | 2.79 | 0.48 |
| largest step 100 ns | 0.97 | 0.013 |
| `.options method=gear`, largest step 1 us | 0.027 | 0.013 |

So the 2.79% (and attempt 5's 2.07%, same mechanism by all appearances, not rerun) is a simulator
artifact, not a circuit response; the circuit's figure is 0.03%. Fix: ramp_slow.sp integrates by gear
(`.options method=gear`); the row then reads 0.020 / 0.025 / 0.063% (below, "The keeper's gate").

#### loopbreak_schematic at ss_cold lands on res_xhigh_po's false root

`signoff sim signoff/pucker_bias.toml loopbreak_schematic --corner ss_cold`: refused, "up sweep finds 1
undecided spans" at code 8 (codes 0 and 15 one crossing each, 0.871 and 0.833 V). The same driver on the
original pb_casbias (scratch root, `--codes 8`) gives one stable crossing at 0.853 V. A replay of the code 8
sweep saving pb_thr's chain (`signoff sim build/scratch/a6/pb.toml lbdbg --corner ss_cold --schematic`):
at 95.7 s (pg 0.947 V, up sweep) pb_thr jumps within one 0.1 s step to rt = 3.04 V over the 1.70 V
supply, nd = -0.95 V and r1 = -9e10 V, with no logic edge in that step. ithr's sink is then off, so the
guard never fires and pg 1.43 to 1.56 V reads as the undecided span. This is the res_xhigh_po false root
of notes/tools.md and X1; which step it strikes on moves with any change to the netlist. It is kept out
of every figure here. The driver's rails check and refined spans (section "The loop-break sweep off the
false root") now catch such a step and rerun it. The extracted loop-break was not run on this tree.

### Decks without the transient fallback

Scratch copies of the decks with `optran 1 1 1 0 1u 0` (a deck without an optran line got that line
after `set num_threads=1`), through a scratch copy of the configuration pointing at them,
`signoff sim build/scratch/nofb/pb.toml BENCH --corner tt,ss_cold,ff_hot -j 1`, tree 115a652:

| deck | tt | ss_cold | ff_hot | figures against the fallback run |
|---|---|---|---|---|
| fvf_step, psrr, ramp_fast, ramp_slow, wake | converges | converges | converges | identical |
| leak, supply, release_high, release_low, pd_idle (no optran line) | converges | converges | converges | identical |
| brownout, detector, pd_cycle | the transient's op fails | converges | converges | tt unprinted |
| itc_temp | 2 of its ops fail | converges | 1 op fails | tt, ff_hot unprinted |
| psrr_code, ramp_code (codes 0, 8, 15) | converges | converges | converges | psrr_code equal to psrr's |
| mismatch (30 samples a corner) | 1 sample without a point | 11 samples voided (below) | converges | |

In brownout, detector and pd_cycle at tt the deck's first op converges by source stepping alone, and the
transient's own op at the same supply then fails all three steps: at tt, code 8, the point is reached
only by source stepping, as in op (tt code 8, pd low). psrr_code and ramp_code ran through the same
scratch configuration with `--at trim_code=0,8,15`. In mismatch, 12 of 90 runs gave no value: tt sample
17 has no point, and at ss_cold ngspice's arithmetic reports values out of range ("1.6e+157, 2 out of
range for ^") in 11 samples; that was not traced, and the run with the fallback was made at tt only.
fvf_step, psrr, psrr_code, ramp_code, ramp_fast, ramp_slow and wake had their `optran` lines (and the
two comment lines above them) changed to switch the fallback off; the other decks keep theirs.
pucker_bias/trim.py's deck starts its transient from a 0 V supply with `itl1=500` and has no optran
line; model.py's decks keep `optran 1 1 1 100n 200u 0`. Neither was edited or run without the fallback.


### wake_rdy_error at ff_hot with 1 ns steps: enb's last step at rdy's edge

Scratch copy of benches/wake.sp with `tran 1n 40u 0 1n`, writing the outputs, the cascode currents,
en, enb, ed, rdy and the bias nodes (`signoff sim build/scratch/a6/pb.toml wake1n --corner ff_hot`, tree
115a652): rdy_err_pct 2.94 (3.05 on 1477503), overshoot 1.52%. The worst error falls 1 ns after rdy
crosses half the supply (16.00 us), on every output at once: isrc0 2.94% low, isnk0 1.34% high, itc
1.44% high, back inside 0.1% within 10 ns. The cascode currents (XNC0, XPC0) and every bias node (pg,
vcn, vcp, vcq, ng) stay flat; ds0 dips 2.6 mV.

Cause: enb's slow fall (ten l=8 nfets into XCeb) still has 70 mV to go when rdy rises (0.29 V at 15.5 us,
0.09 V at 15.9 us). The keeper XNk (w=1 l=0.5, gate rdy) then takes enb from 71 mV to 0 in about 2 ns,
and that step reaches the pins through the gates of the pass pmos XTS0p and XTS1p (w=8), XTK0p and XTK1p
(w=4) and pb_ztc's: some 2 fC in 2 to 4 ns, sources down and sinks up, as a falling gate gives. The
deck's 20 ns steps pass over the pulse.

One cure tried (scratch, pb_wake not changed): the keeper as two nfets w=0.42 l=8 in series, to drain
enb's last 70 mV over some 30 ns. Worse: rdy_err_pct 3.56, overshoot 3.56% (isrc0 high) at ff_hot, 1 ns
steps. The long keeper's gate couples rdy's rising edge into enb (enb up from 0.087 to 0.175 V within
5 ns), the opposite kick. What a cure needs: enb's last tens of mV taken slowly with no fast edge near
enb, for example the small keeper gated by a slowed copy of rdy (rdy's own RC, as ed is made), or rdy
held until enb is within a few mV of vss (costs about 0.3 us of wake-up time; wake_rdy is 11.0 us at
ff_hot and 15.0 us at ss_cold against 20). Neither was tried in the time.

#### The keeper's gate on a slowed copy of rdy

**Fix** for the step above: XNk's gate is rk, rdy through a long pmos in triode (XPrk, w=0.42 l=20) into
about 0.8 pF (XCrk), so the keeper turns on over some 0.5 us and takes enb's last tens of mV slowly;
XNrk empties rk at once when rdy falls (gate rdyb), so enb can rise. psrr sees the keeper fully on, as
before. Commit dfdb5bb with 0c9ee7c (the hand-over windows, below), blocks 1 to 3 extracted,
`signoff sim signoff/pucker_bias.toml BENCH --corner tt,ss_cold,ff_hot -j 3`, the overshoot benches
taking their hand-overs at steps of at most 1 ns:

| row | tt | ss_cold | ff_hot | before at ff_hot (1 ns steps) | limit |
|---|---|---|---|---|---|
| wake_overshoot (%) | 0.335 | 0.349 | 0.309 | 1.557 | <= 2 |
| wake_rdy_error (%) | 0.031 | 0.031 | 0.096 | 3.06 | <= 2 |
| ramp_fast_overshoot (%) | 0.336 | 0.348 | 0.314 | 1.541 | <= 2 |
| ramp_fast_rdy_error (%) | 0.031 | 0.031 | 0.098 | 3.04 | <= 2 |
| ramp_slow_overshoot (%) | 0.162 | 0.298 | 0.029 | 1.192 | <= 2 |
| ramp_slow_rdy_error (%), gear | 0.020 | 0.025 | 0.063 | | <= 2 |
| ramp_slow_rdy_above_trip (V) | 1.630 | 1.651 | 1.645 | | >= 1.5 |
| brownout_rdy_error (%) | 0.275 | 1.007 | 1.175 | 3.14 | <= 2 |
| rejection_dc, code 8 (dB) | 56.13 | 49.96 | 60.98 | | >= 40 |
| rejection_1mhz_code0 (dB) | 29.88 | 26.32 | 33.06 | | >= 26 |
| rejection_10mhz, code 8 (dB, stretch) | 14.54 | 11.92 | 17.33 | | >= 12 |

pd_cycle's six rows are met (worst 15.6 us). The 10 MHz stretch figure at ss_cold stays 0.08 dB short.

**The hand-over windows missed rdy** (ramp_slow at the three corners and brownout at ff_hot, no
overshoot figure: "en or rdy rises ... outside the hand-over windows"). The second run placed rdy's rise
0.64 us (ramp_slow, tt, gear, 1 us steps) and 0.37 us (brownout, ff_hot) after the first run's, since
rdy's delay starts on enb's slow tail. Fix: each window runs from 50 ns before en's rise to 1 us after
rdy's, both widened by twice the first run's largest step (benches/handover.ctl).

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

| row | limit | 115a652 (attempt 6, above) | attempt 7 |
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
(attempt 6, above); ss_cold prints all its figures. Not kept: nothing drawn, pb_top unchanged.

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

op_converges_pd_low and op_converges_pd_high are met at all 18 cases, and no row judges whether the other
decks need the transient fallback. What stays open of design review X3 (its rule that no bench at a
locked corner needs the fallback), listed in signoff/pending: brownout, detector and pd_cycle
at tt, itc_temp at tt and ff_hot, mismatch at tt and ss_cold.

### The mismatch bench from a transient

**Two of 30 samples at tt gave no value** (`signoff run signoff/pucker_bias.toml` on a clean clone of
4874718, rows mismatch_sink and mismatch_source: "ngspice: Error: 6.73585e+224, 2 out of range for ^"
in tt sample 6 and one more). The bench's .op passed, on its gmin and source stepping, a point where
res_xhigh_po's body expression overflows, and ngspice's error voids the run; the circuit's point is not
at fault (the same samples settle normally from rest). Fix: the bench takes its currents from a
transient from rest (supply up in 1 us, the outputs averaged over 55 to 60 us, after the wake-up has
released them), with the rails check at its end; no .op. `signoff sim signoff/pucker_bias.toml mismatch
--corner tt -j 7` (blocks 1 to 3 extracted): 30 of 30 samples, sink 0.614%, source 0.376% (sigma of 30;
0.61 and 0.38% from the .op on the tree before).

