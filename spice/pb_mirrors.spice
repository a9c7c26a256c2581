* pb_mirrors: the macro's four 10 uA outputs, copies of the core's PMOS gate line pg.
* Sources isrc0, isrc1 (10 uA out of the pin): 16 core units each (pfet_01v8_lvt w=5 l=4) as 8 parallel
* strings of 2 in series, the W/L of 4 units in parallel, so 2x a core branch; cascoded on vcp;
* compliance 0 to vdd-0.6 V.
* Sinks isnk0, isnk1 (10 uA into the pin): an 8-unit PMOS copy of the same build (5 uA) into the block's
* own strong-inversion NMOS diode, mirrored 1:2 by two NMOS outputs, all low-voltage cascoded on vcn;
* compliance 0.45 V to vdd.
* Matching: each matched device WL >= 2*(gm/Id)^2*A^2/0.0075^2 (0.75% design sigma), A the kit's per-device
* Vth mismatch: 10.89 mV*um for pfet_01v8_lvt (5.9 is the plain pfet_01v8's), 3.36 mV*um for nfet_01v8.
* A pair's mismatch is set by XPS* (sources) and XNS* (sinks) only.
* Decoupling: pg and vcp to vdd, ng and vcn to vss, as MOS capacitors.
* Supply current besides the outputs: the 5 uA sink reference (15 uA allowed).
* Body of every PMOS at vdd, of every NMOS at vss. Sizes in um.
.subckt pb_mirrors vdd vss pg vcn vcp isnk0 isnk1 isrc0 isrc1

* --- source isrc0: 10 uA out of the pin ---
* main: 16 core units (320 um2) as 8 strings of 2 in series, the W/L of 4 units in parallel, so 2x a core
* branch; at gm/Id 6.5 the lvt PMOS needs WL >= 178 um2 (4 parallel units, 80 um2, gave a 1.02% sigma)
XPS00t m00 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS00b ns0  pg m00 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS01t m01 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS01b ns0  pg m01 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS02t m02 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS02b ns0  pg m02 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS03t m03 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS03b ns0  pg m03 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS04t m04 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS04b ns0  pg m04 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS05t m05 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS05b ns0  pg m05 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS06t m06 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS06b ns0  pg m06 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS07t m07 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS07b ns0  pg m07 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
* cascode: W/L 20 keeps Vdsat near 0.14 V (tt) for the vdd-0.6 V compliance; l=1.5 for gain (the main's Vsd
* moves by 1/(gm*ro) of a supply step); no wider, its drain junction to the n-well (vdd) sets the 10 MHz rejection
XPC0 isrc0 vcp ns0 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
* --- source isrc1: 10 uA out of the pin ---
* main: 16 core units (320 um2) as 8 strings of 2 in series, the W/L of 4 units in parallel, so 2x a core
* branch; at gm/Id 6.5 the lvt PMOS needs WL >= 178 um2 (4 parallel units, 80 um2, gave a 1.02% sigma)
XPS10t m10 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS10b ns1  pg m10 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS11t m11 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS11b ns1  pg m11 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS12t m12 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS12b ns1  pg m12 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS13t m13 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS13b ns1  pg m13 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS14t m14 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS14b ns1  pg m14 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS15t m15 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS15b ns1  pg m15 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS16t m16 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS16b ns1  pg m16 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS17t m17 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS17b ns1  pg m17 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
* cascode: W/L 20 keeps Vdsat near 0.14 V (tt) for the vdd-0.6 V compliance; l=1.5 for gain (the main's Vsd
* moves by 1/(gm*ro) of a supply step); no wider, its drain junction to the n-well (vdd) sets the 10 MHz rejection
XPC1 isrc1 vcp ns1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
* --- sink reference: 5 uA into the NMOS diode, low-voltage cascoded ---
* 8 core units as 4 strings of 2 in series: half a source main, built the same way so sinks track sources
XPR0t mr0 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPR0b nr   pg mr0 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPR1t mr1 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPR1b nr   pg mr1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPR2t mr2 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPR2b nr   pg mr2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPR3t mr3 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPR3b nr   pg mr3 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
* half-width copy of the source cascode at half its current, so the same Vsd on the reference main
XPCR ng vcp nr vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* half-width copy of the sink cascode; its drain is the NMOS gate line ng (low-voltage cascode diode)
XNCR ng vcn yr vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* NMOS unit w=3.5 l=5: strong inversion, gm/Id 7.7 at 5 uA (tt; 6 to 8 asked), Vdsat 0.22 V; the diode is one unit
XNR  yr ng vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=5 ad=1.015 as=1.015 pd=7.58 ps=7.58
* --- sink isnk0: 10 uA into the pin ---
* main: 2 NMOS units (35 um2; gm/Id 7.7 needs WL >= 24 um2) at twice the diode's current
XNS0a y0 ng vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XNS0b y0 ng vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=5 ad=1.015 as=1.015 pd=7.58 ps=7.58
* cascode W/L 20: Vdsat 0.08 V (tt) leaves room above the main for the 0.45 V compliance
XNC0 isnk0 vcn y0 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* --- sink isnk1: 10 uA into the pin ---
* main: 2 NMOS units (35 um2; gm/Id 7.7 needs WL >= 24 um2) at twice the diode's current
XNS1a y1 ng vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XNS1b y1 ng vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=5 ad=1.015 as=1.015 pd=7.58 ps=7.58
* cascode W/L 20: Vdsat 0.08 V (tt) leaves room above the main for the 0.45 V compliance
XNC1 isnk1 vcn y1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* --- decoupling: MOS capacitors in fingers of l=5, so the inverted channel's RC stays far above 10 MHz ---
* Each is sized as a ratio to its line's stray capacitance to the other rail.
* pg to vdd: in these two blocks pg sees 0.1 fF to the vss side, but in the macro the core's NMOS cascode
* drain, the guard's corrective drain and the route put up to ~50 fF there. pg's impedance is the core's,
* so above its pole Vsg moves by C_vss/C_vdd of a supply step: 250x (12.5 pF) keeps that within 0.4% of it,
* 2.6% of output current per volt at gm/Id 6.5, >= 26 dB at 1 MHz even with no help from the core.
* The gates on pg in both blocks give 4.8 to 5.4 pF; six of w=80 l=5 nf=4 (400 um2, 2.2 to 2.7 pF each) add the rest,
* pfet_01v8_lvt so the channel is inverted at Vsg 0.66 V (ff_hot). Four were enough at code 8; at code 15 the
* source outputs gave 25.6 dB at 1 MHz (ss_cold) with four, 26.8 with five, 27.7 with six. pg sees about
* 18 pF (ss_cold) to 21 pF (ff_hot) from pb_mirrors and pb_casbias: the guard's 15 uA or more moves it 0.9 V
* in about 1.3 us.
XCPG0 vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XCPG1 vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XCPG2 vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XCPG3 vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XCPG4 vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XCPG5 vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XCPG6 vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XCPG7 vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
* ng to vss: ng's stray to vdd is 6 fF here (XPCR's drain junction to its n-well) and ~15 fF of route;
* ng moves the sinks at their full gm/Id, so 250x+ again: four of w=40 l=5 nf=2 (200 um2, 1.45 pF each;
* nfet_01v8_lvt, inverted at ng = 0.8 V), 5.8 pF besides the 0.5 pF of the NMOS gates
XCNG0 vss ng vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCNG1 vss ng vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCNG2 vss ng vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCNG3 vss ng vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* vcp to vdd and vcn to vss: a cascode gate moves an output only through its main's gds (a few % of the
* current per volt), so 75x their ~10 fF strays (vcp: XN2B's drain and 5 fF of route, 11 fF; vcn: XPA's
* drain junction to its n-well, 5 fF) is ample; with the cascode gates the ratios are 130 (vcp), 380 (vcn)
XCVCP vdd vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCVCN vss vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* estimated wire load on each output port
CW0 isnk0 vss 5f
CW1 isnk1 vss 5f
CW2 isrc0 vss 5f
CW3 isrc1 vss 5f
.ends pb_mirrors
