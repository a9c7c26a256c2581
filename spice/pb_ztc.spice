.subckt pb_ztc vdd vss trim0 trim1 trim2 trim3 pg itc en enb vcn vcp vref idet

* vgs cell bias: a string of two pg units, cascoded (pg sees no drain swing)
XPB1 mb1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPB2 nb pg mb1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPBC d vcp nb vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
* bleed: its off-current beats the pg copy's, so d falls and the cell stops while pg sits at vdd
XMbl d vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vgs cell: Mx holds a at its vgs, Mf feeds rc
* Mx W/L 20, weak inversion: vgs falls 0.83 mV/K on its ptat bias
XMx d a vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* lvt, body on its source (isolated p-well): headroom over a at 1.7 V
XMf y d a a sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* dominant pole of the cell's loop
XCd vss d vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ctat resistor rc: the core ladder's pattern in long units w=0.35 l=36.9 (heads 1.9%)
XRCf1 a cf1 vss sky130_fd_pr__res_high_po w=0.35 l=36.9
XRCf2 cf1 cf2 vss sky130_fd_pr__res_high_po w=0.35 l=36.9
XRCf3 cf2 cf3 vss sky130_fd_pr__res_high_po w=0.35 l=36.9
XRCf4 cf3 cf4 vss sky130_fd_pr__res_high_po w=0.35 l=36.9
XRCf5 cf4 cf5 vss sky130_fd_pr__res_high_po w=0.35 l=36.9
XRCf6 cf5 cf6 vss sky130_fd_pr__res_high_po w=0.35 l=36.9
XRCf7 cf6 cf7 vss sky130_fd_pr__res_high_po w=0.35 l=36.9
XRCf8 cf7 cf8 vss sky130_fd_pr__res_high_po w=0.35 l=36.9
XRCq1 cf8 cn1 vss sky130_fd_pr__res_high_po w=0.35 l=36.9
XRCq2 cf8 cn1 vss sky130_fd_pr__res_high_po w=0.35 l=36.9
XRCq3 cf8 cn1 vss sky130_fd_pr__res_high_po w=0.35 l=36.9
XRCq4 cf8 cn1 vss sky130_fd_pr__res_high_po w=0.35 l=36.9
XRC3a cn1 cn3m vss sky130_fd_pr__res_high_po w=0.35 l=36.9
XRC3b cn3m cn2 vss sky130_fd_pr__res_high_po w=0.35 l=36.9
XRC2 cn2 cn3 vss sky130_fd_pr__res_high_po w=0.35 l=36.9
XRC1a cn3 cn4 vss sky130_fd_pr__res_high_po w=0.35 l=36.9
XRC1b cn3 cn4 vss sky130_fd_pr__res_high_po w=0.35 l=36.9
XRC0a cn4 vss vss sky130_fd_pr__res_high_po w=0.35 l=36.9
XRC0b cn4 vss vss sky130_fd_pr__res_high_po w=0.35 l=36.9
XRC0c cn4 vss vss sky130_fd_pr__res_high_po w=0.35 l=36.9
XRC0d cn4 vss vss sky130_fd_pr__res_high_po w=0.35 l=36.9
* rc switches on the core's bits: Ron under 0.1% of rc
XSC3 cn1 trim3 cn2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSC2 cn2 trim2 cn3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSC1 cn3 trim1 cn4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSC0 cn4 trim0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ctat diode y: two strings of two pg-sized units, half the pg family's density at ss_cold
XPYa1 pya1 y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPYa2 ny y pya1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPYb1 pyb1 y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPYb2 ny y pyb1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPYC y vcp ny vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58

* summing node: ptat from pg strings of 2, 3 and 10 units, 0.933 of two strings of 2
XPSa1 psa1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPSa2 ns pg psa1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPSb1 psb1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPSb2 psb2 pg psb1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPSb3 ns pg psb2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPSc1 psc1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPSc2 psc2 pg psc1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPSc3 psc3 pg psc2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPSc4 psc4 pg psc3 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPSc5 psc5 pg psc4 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPSc6 psc6 pg psc5 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPSc7 psc7 pg psc6 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPSc8 psc8 pg psc7 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPSc9 psc9 pg psc8 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPSc10 ns pg psc9 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPSC sn vcp ns vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
* summing node: ctat from four y strings, twice the diode
XPTa1 pta1 y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPTa2 nt y pta1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPTb1 ptb1 y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPTb2 nt y ptb1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPTc1 ptc1 y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPTc2 nt y ptc1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPTd1 ptd1 y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPTd2 nt y ptd1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPTC sn vcp nt vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* summing diode: one pb_mirrors sink unit, cascoded by vcn like the output
XNSC sn vcn ys vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNS ys sn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=5 ad=1.015 as=1.015 pd=7.58 ps=7.58

* itc output: two sink units at twice the diode current
XNOa yo sn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XNOb yo sn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XNOC od vcn yo vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* steering: pass gate to the pin while en is high, dump while enb is high
* lvt nmos, on at mid-rail at ss_cold; l=1 keeps its off-current from the pin in power-down
XTN od en itc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP od enb itc vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* dump: lvt follower from vdd on enb, od about 1 V, above the pin
XDP vdd enb od vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vref numerator: ptat from a string of five pg units
XPR1 pr1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPR2 pr2 pg pr1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPR3 pr3 pg pr2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPR4 pr4 pg pr3 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPR5 nr pg pr4 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPRC vref vcp nr vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
* vref numerator: ctat from two y strings of three units
XPUa1 pua1 y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPUa2 pua2 y pua1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPUa3 nu y pua2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPUb1 pub1 y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPUb2 pub2 y pub1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPUb3 nu y pub2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPUC vref vcp nu vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58

* detector tail: one y string of three units, half the ctat part of vref's current
* cascoded on vcp as vref's copies are, so it flows only when they can: without vref the detector
* reads a low supply
XPDa1 pda1 y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPDa2 pda2 y pda1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPDa3 nd3 y pda2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPDC idet vcp nd3 vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

* vref resistor rr: rc's pattern in l=43.6 units, so vref is a resistor ratio times the cell's voltages
XRRf1 vref rf1 vss sky130_fd_pr__res_high_po w=0.35 l=43.6
XRRf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=43.6
XRRf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=43.6
XRRf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=43.6
XRRf5 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=43.6
XRRf6 rf5 rf6 vss sky130_fd_pr__res_high_po w=0.35 l=43.6
XRRf7 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l=43.6
XRRf8 rf7 rf8 vss sky130_fd_pr__res_high_po w=0.35 l=43.6
XRRq1 rf8 rn1 vss sky130_fd_pr__res_high_po w=0.35 l=43.6
XRRq2 rf8 rn1 vss sky130_fd_pr__res_high_po w=0.35 l=43.6
XRRq3 rf8 rn1 vss sky130_fd_pr__res_high_po w=0.35 l=43.6
XRRq4 rf8 rn1 vss sky130_fd_pr__res_high_po w=0.35 l=43.6
XRR3a rn1 rn3m vss sky130_fd_pr__res_high_po w=0.35 l=43.6
XRR3b rn3m rn2 vss sky130_fd_pr__res_high_po w=0.35 l=43.6
XRR2 rn2 rn3 vss sky130_fd_pr__res_high_po w=0.35 l=43.6
XRR1a rn3 rn4 vss sky130_fd_pr__res_high_po w=0.35 l=43.6
XRR1b rn3 rn4 vss sky130_fd_pr__res_high_po w=0.35 l=43.6
XRR0a rn4 vss vss sky130_fd_pr__res_high_po w=0.35 l=43.6
XRR0b rn4 vss vss sky130_fd_pr__res_high_po w=0.35 l=43.6
XRR0c rn4 vss vss sky130_fd_pr__res_high_po w=0.35 l=43.6
XRR0d rn4 vss vss sky130_fd_pr__res_high_po w=0.35 l=43.6
XSR3 rn1 trim3 rn2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSR2 rn2 trim2 rn3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSR1 rn3 trim1 rn4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSR0 rn4 trim0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* route estimate on the output port
CWO itc vss 5f
.ends pb_ztc
