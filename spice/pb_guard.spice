.subckt pb_guard vdd vss icopy ithr kick pdi alive itim

* pmos unit: lvt w=2 l=4, low vt for 1.7 V headroom, long l for copy accuracy
* icopy diode: 4 units, 0.7 to 2.3 uA at vsg 0.45 to 0.8 V
XPdc1 icopy icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPdc2 icopy icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPdc3 icopy icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPdc4 icopy icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy side: 4 units, 1 x icopy into sgc
XPcc1 sgc icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPcc2 sgc icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPcc3 sgc icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPcc4 sgc icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ithr diode: 4 units
XPdt1 ithr ithr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPdt2 ithr ithr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPdt3 ithr ithr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPdt4 ithr ithr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* threshold side: 3 units, 3/4 x ithr into sgt
XPct1 sgt ithr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPct2 sgt ithr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPct3 sgt ithr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* h source: 1 unit, ithr/4
XPh1 h ithr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica feed: 2 units, ithr/2
XPr1 vb ithr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPr2 vb ithr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* timer feed: 1 unit, ithr/4 into pb_wake's timer
XPtm itim ithr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* follower bias
* replica diode: regular vt, w/l 0.1, puts a 0.11 to 0.23 V up
XMr vb vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vb decoupling: about 0.5 pF
XCvb vss vb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* winner-take-all pair on node a
* followers: low vt, w/l 2, weak inversion, light load on a
XMac sgc vb a vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMat sgt vb a vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* shunts: regular vt, loser off at V(a); 2/2 keeps its gate load small
XMbc a sgc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbt a sgt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* miller capacitors: about 0.53 pF, bottom plate on a
XCmc sgc a sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCmt sgt a sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* rail-to-rail stage
* mh: as mbt, copies the threshold shunt's current
XMh h sgt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inverter: minimum 1/1, h swings rail to rail
XIp cg h ip vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIps ip pdi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIn cg h vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* corrective: w/l 1/8, 18 uA on at ss_cold, 20 pA off at ff_hot
XMk kick cg vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down: h and the corrective gate to vss, the inverter's pull-up cut
* h starts low at wake-up, so the guard rescues at once rather than after ithr has built up
XMhl h pdi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcl cg pdi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* alive: nor of cg and pdi, low in rescue and in power-down
XAp1 an cg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XAp2 alive pdi an vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XAn1 alive cg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAn2 alive pdi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pb_guard
