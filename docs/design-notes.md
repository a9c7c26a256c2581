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
