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
