* pb_guard: the operating-point guard. A current winner-take-all between a copy of the core current (icopy)
* and the supply-derived threshold (ithr) drives one corrective NMOS whose drain (kick) is joined to the
* core's PMOS gate line pg at the top level.
* After the corrective circuit built on a winner-take-all cell in "Multiple operating points in a
* square-root domain first-order filter" (De La Cruz-Blas et al.), Section 4.1: two NMOS flipped voltage
* followers (follower Ma, shunt Mb) share their low-impedance node a; the larger input current wins, its
* shunt carries both currents and the losing shunt's gate falls to about V(a), below its threshold.
*
* Ratios: copy side Ic = 1 x icopy, threshold side It = 3/4 x ithr, so the threshold side wins below
* icopy = 0.75 x ithr (dead or nearly dead core) and the copy side wins with about 2.5x margin at the
* lowest core current (ss_cold, trim code 0, icopy about 0.7 uA).
* Follower gates vb come from a vss-referred replica (a regular-Vt diode carrying ithr/2), not from vdd: the
* followers are low-Vt, and the Vt step between the two flavours (about 0.11 V at matched size, nearly the
* same at every corner) plus their weak-inversion Vgs offset puts node a at 0.11 to 0.23 V, so the losing
* shunt (regular Vt) is off at every corner.
* Rail-to-rail stage: Mh copies the threshold side's shunt current against ithr/4 from Ph into node h; an
* inverter drives the corrective gate cg: vss in normal operation, vdd in rescue.
* Each follower loop (sgc-a and sgt-a) has a MIM capacitor across its shunt (Miller compensation): unlike a
* capacitor to vss, it does not load node a through the losing follower, which sits in triode.
* Internal nets: a, vb, sgc, sgt, h, cg (named for the benches).

.subckt pb_guard vdd vss icopy ithr kick
* --- PMOS diodes for the two sink currents, and their copies; unit pfet_01v8_lvt w=2 l=4 (low Vt for headroom
* at 1.7 V; L=4 for copy accuracy over 0.9 V of drain swing)
* icopy diode: 4 units carry 0.7 to 2.3 uA at Vsg 0.45 (ff_hot) to 0.8 V (ss_cold), leaving >= 0.9 V for
* the core's NMOS copy
XPdc1 icopy icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPdc2 icopy icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPdc3 icopy icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPdc4 icopy icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy side input: 4 units, Ic = 1 x icopy into sgc
XPcc1 sgc icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPcc2 sgc icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPcc3 sgc icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPcc4 sgc icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ithr diode: 4 units, the reference for the 3 + 1 + 2 unit copies below
XPdt1 ithr ithr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPdt2 ithr ithr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPdt3 ithr ithr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPdt4 ithr ithr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* threshold side input: 3 units, It = 3/4 x ithr into sgt (sets the switch-over at icopy = 0.75 x ithr)
XPct1 sgt ithr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPct2 sgt ithr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPct3 sgt ithr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fixed current into h: 1 unit, ithr/4 (a third of what Mh sinks in rescue)
XPh1 h ithr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica bias: 2 units, ithr/2 into the vb diode
XPr1 vb ithr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPr2 vb ithr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- follower gate bias, referred to vss
* replica diode: regular Vt against the low-Vt followers; L=10 (W/L 0.1, higher density than Ma) lifts vb
* so that a sits 0.11 to 0.16 V above vss at ss_cold and 0.15 to 0.23 V at ff_hot (normal and rescue)
XMr vb vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vb decoupling, MOS capacitor (about 0.5 pF): holds the follower gates still while a moves
XCvb vss vb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* --- the two flipped voltage followers sharing node a
* followers Ma: low Vt, W/L 2, weak inversion at 0.3 to 2.3 uA; small to keep node a's capacitance low
XMac sgc vb a vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMat sgt vb a vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* shunts Mb: regular Vt so that the loser is off with its gate at V(a); W/L 1 sinks up to 3 uA with the
* follower still saturated; small (2/2) so that the gate capacitance on each follower's input node stays
* well below the Miller capacitor (non-dominant pole at gm_b/(C_a + C_sg))
XMbc a sgc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbt a sgt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Miller compensation across each shunt (16 um x 16 um MIM, about 0.53 pF): unity gain near gm_a/Cm, the
* node-a pole split away from it; fvf_step overshoot <= 7% in both states at the three corners; bottom plate
* on the low-impedance node a
XCmc sgc a sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCmt sgt a sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* --- rail-to-rail stage
* Mh: same size as Mbt, so it copies the threshold side's shunt current (3/4 ithr in rescue, nA in normal
* operation) against ithr/4 from XPh1
XMh h sgt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inverter: h is rail to rail, so it draws no static current; minimum-area 1/1 devices
XIp cg h vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn cg h vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- corrective transistor
* long L (W/L 1/8): about 18 uA at ss_cold with Vgs = vdd and kick at 0.9 V (needs >= 5 uA); with its gate
* held at vss its drain current at ff_hot is about 20 pA (5 pA of it channel), far below 0.1% of the
* core branch
XMk kick cg vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pb_guard
