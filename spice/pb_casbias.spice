.subckt pb_casbias vdd vss pg vcn vcp pdi pdib

* vcn branch: two strings of two pg units, half the core current
XPAa1 xa1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPAb1 xa pg xa1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPAa2 xa2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPAb2 xa pg xa2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
* cascoded on vcq, a copy of vcp made from pg alone, so this current does not follow the supply
XPAC vcn vcq xa vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
* copy of the sink cascodes at their density (lvt, l=2)
XN2A vcn vcn ya vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* triode, sets the nmos mains' Vds about 0.12 V above their Vdsat at 125 C
XN1A ya vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcp branch: the same nmos stack sinks an equal current
XN1B yb vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2B vcp vcn yb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* copy of the source cascodes at their density (lvt, l=1.5)
XP2 vcp vcp xb vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
* triode, sets the pmos mains' Vsd about 0.12 V above their Vdsat at 125 C
XP1 xb vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=12 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vcq: the vcn and vcp branches again at half width and half current, uncascoded
* vcq hangs on pg alone, so the block holds no loop of its own and needs no start-up device
XPQa qa1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPQb vb pg qa1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XN2Q vb vb qc vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN1Q qc vb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1R qd vb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2R vcq vb qd vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP2Q vcq vcq qb vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XP1Q qb vcq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=12 ad=0.725 as=0.725 pd=5.58 ps=5.58

* power-down: vcn and vb to vss, vcp and vcq to vdd
XNPD vcn pdi vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPQ vb pdi vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPPD vcp pdib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPPQ vcq pdib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* route to pb_mirrors
CWN vcn vss 5f
CWP vcp vss 5f
.ends pb_casbias
