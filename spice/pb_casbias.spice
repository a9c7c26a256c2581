* pb_casbias: wide-swing cascode bias for pb_mirrors, fed from the core's PMOS gate line pg.
* vcn = Vgs(NMOS cascode) + Vds(NMOS mirror main); vcp = vdd - Vsd(PMOS mirror main) - Vsg(PMOS cascode).
* Each comes from a two-device stack: a copy of the mirror's cascode at its current density over a
* triode device that sets the main's drain voltage, so the mains sit above their Vdsat at every corner.
* Two branches of 0.92 core unit each: 2 x 2.4 uA at tt with a 5 uA core branch (2 x 3.8 uA at ff_hot,
* 4.7 uA core current per unit at code 15: 9.4 uA in all); budget 12 uA.
* No start-up state of its own: every branch is a copy of pg into a diode stack.
* Body of every PMOS at vdd, of every NMOS at vss. Sizes in um.
.subckt pb_casbias vdd vss pg vcn vcp

* --- vcn branch: a copy of pg into a diode-connected NMOS stack ---
* 0.92 of a core unit; l=8 (twice the unit's) for less DIBL: its drain (vcn) is vss-referred, so its Vsd
* moves 1:1 with vdd, and this current's supply slope is what moves vcp with vdd
XPA  vcn pg  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
* copy of the mirror's NMOS cascodes (w=40 l=2 at 10 uA): a quarter of their width at about a quarter of
* their current, so Vgs(XN2A) = Vgs(cascode) and vcn - Vgs(cascode) = ya
XN2A vcn vcn ya  vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gate at vcn, at or below its Vdsat: ya = the NMOS mains' Vds; W/L 1/7 puts it 69 to 128 mV above their
* Vdsat at every corner and +-20% of core current (l=8 gave 60 to 130 with more loss at 0.45 V, ff_hot)
XN1A ya  vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- vcp branch: the same NMOS stack (gates at vcn) sinks an equal current from a PMOS diode stack ---
* copy of XN1A/XN2A, so this branch carries the vcn branch's current; XN2B also cascodes XN1B against vcp,
* which moves with vdd
XN1B yb  vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2B vcp vcn yb  vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* the PMOS output cascode's length (w=30 l=1.5 at 4x this current), but standard Vth and a third of its
* width: its extra Vsg over the lvt cascode puts the PMOS mains 0.21 to 0.25 V above their Vdsat at every
* corner and trim, out of the knee of the lvt l=4 unit, whose gds there costs DC rejection (at Vdsat + 0.09 V
* the mirrors gave 45 dB at ss_cold); w=10 rather than 7.5 trims that offset so the cascodes keep their
* gain at ff_hot
XP2  vcp vcp xb  vdd sky130_fd_pr__pfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gate at vcp, in triode: a core unit at half its W/L (l=8), so vdd-xb follows the mains' Vdsat across corners
XP1  xb  vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* estimated wire load on each output port (the route to pb_mirrors)
CWN vcn vss 5f
CWP vcp vss 5f
.ends pb_casbias
