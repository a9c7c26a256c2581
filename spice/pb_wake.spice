.subckt pb_wake vdd vss pd alive itim vref idet pdi pdib en enb rdy

* power-down levels
* l=0.5 on every logic device: a few pA off each at tt, speed is not needed
XPb1 pdib pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNb1 pdib pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPb2 pdi pdib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNb2 pdi pdib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* supply detector: divider of vdd against vref
* divider and bias cut in power-down
XPdv dt pdi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* res_high_po units of 172 kohm, 13 above the tap and 8.04 below: falling trip 0.6 V * 21.04/8.04 = 1.57 V
* res_xhigh_po here fell into a false solution (tap at -6e7 V) on a 1 ms ramp at ss_cold
XRa1 dt da1 vss sky130_fd_pr__res_high_po w=0.35 l=185.2
XRa2 da1 da2 vss sky130_fd_pr__res_high_po w=0.35 l=185.2
XRa3 da2 da3 vss sky130_fd_pr__res_high_po w=0.35 l=185.2
XRa4 da3 da4 vss sky130_fd_pr__res_high_po w=0.35 l=185.2
XRa5 da4 da5 vss sky130_fd_pr__res_high_po w=0.35 l=185.2
XRa6 da5 da6 vss sky130_fd_pr__res_high_po w=0.35 l=185.2
XRa7 da6 da7 vss sky130_fd_pr__res_high_po w=0.35 l=185.2
XRa8 da7 da8 vss sky130_fd_pr__res_high_po w=0.35 l=185.2
XRa9 da8 da9 vss sky130_fd_pr__res_high_po w=0.35 l=185.2
XRa10 da9 da10 vss sky130_fd_pr__res_high_po w=0.35 l=185.2
XRa11 da10 da11 vss sky130_fd_pr__res_high_po w=0.35 l=185.2
XRa12 da11 da12 vss sky130_fd_pr__res_high_po w=0.35 l=185.2
XRa13 da12 tap vss sky130_fd_pr__res_high_po w=0.35 l=185.2
XRb1 tap db1 vss sky130_fd_pr__res_high_po w=0.35 l=185.2
XRb2 db1 db2 vss sky130_fd_pr__res_high_po w=0.35 l=185.2
XRb3 db2 db3 vss sky130_fd_pr__res_high_po w=0.35 l=185.2
XRb4 db3 db4 vss sky130_fd_pr__res_high_po w=0.35 l=185.2
XRb5 db4 db5 vss sky130_fd_pr__res_high_po w=0.35 l=185.2
XRb6 db5 db6 vss sky130_fd_pr__res_high_po w=0.35 l=185.2
XRb7 db6 db7 vss sky130_fd_pr__res_high_po w=0.35 l=185.2
XRb8 db7 dh vss sky130_fd_pr__res_high_po w=0.35 l=126
* hysteresis: 0.36 unit shorted below the trip, rising trip 0.6 V * 20.68/7.68 = 1.615 V
XRh dh vss vss sky130_fd_pr__res_high_po w=0.35 l=66.4
XNh dh nok vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator: lvt pmos pair, its source about 1.1 V
* tail from pb_ztc (idet, about 0.4 uA): none while vref is missing, so ok stays low
XPia cd tap idet vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPib co vref idet vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNla cd cd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNlb co cd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* co high (tap above vref) swings only to the tail: a second stage gives rail levels
XNs nok co nv vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vref itself enables the pull-down: a missing vref reads as a low supply
XNv nv vref vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPs1 nt pdi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPs2 nok pdi nt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power-down: co to vss and nok to vdd, so no gate floats
XNco co pdi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPnk nok pdib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPok ok nok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNok ok nok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* timer reset: rst = nand of alive, ok and pdib; go its inverse
XPr1 rst alive vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPr2 rst ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPr3 rst pdib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNr1 rst alive r1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNr2 r1 ok r2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNr3 r2 pdib vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
XPg go rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNg go rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* timer: itim (ithr/4 from the guard) charges a pmos capacitor to vdd on node itim
* about 1.45 pF, trip about vdd/2: alive to en 7.8 us at ff_hot, 11.5 us at ss_cold (bench wake)
XCt vdd itim vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=13.6 ad=3.654 as=3.654 pd=25.78 ps=25.78
* reset: empties 1 pF within 20 ns, so a 100 ns pd pulse restarts the timer
XNrs itim rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tie to vdd once the timer has ended and go holds: tb = nand(en2, go); en itself falls late, and
* a tie on en would survive a 100 ns reset
XPtie itim tb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPtb1 tb en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPtb2 tb go vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNtb1 tb en2 t1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNtb2 t1 go vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* timer's end: long-l inverter near vdd/2, then en and enb
XPx itb itim vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNx itb itim vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* en drives the output gates of pb_mirrors and pb_ztc, some 100 fF
* its high level comes from vddf, vdd through about 1 Mohm into 0.84 pF (pole near 150 kHz), so the nmos
* gates of the output paths do not carry supply ripple into the pins (about 2%/V at 1 MHz from vdd itself)
* the 1 Mohm is a long pmos in triode: a res_xhigh_po there gave a false operating point of -460 V
XPf vddf vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCf vss vddf vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPe en eno vddf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNe en eno vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* make before break: en rises at once and enb falls about 0.3 us later; enb rises at once and en falls later
* so each path has its pin and its dump both open for a moment, which shows as a dip and never as a spike
* gd: en2 delayed on both edges, a long-l inverter into about 0.3 pF
XPgd gdn en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNgd gdn en2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCgd vss gdn vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPgi gd gdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNgi gd gdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* en = or(en2, gd), its last stage from vddf
XPq1 eq1 en2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
XPq2 eno gd eq1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
XNq1 eno en2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNq2 eno gd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* enb = nand(en2, gd)
XPa1 enb en2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPa2 enb gd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a slow fall, some 0.3 us, so the dumps and pass gates hand over gradually
* ten nfets of l=8 in series: the kit's w=0.42 l=20 nfet stopped the operating point at ss_cold
XNa1 enb en2 ea1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNa2 ea1 gd ea2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNa3 ea2 en2 ea3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNa4 ea3 gd ea4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNa5 ea4 en2 ea5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNa6 ea5 gd ea6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNa7 ea6 en2 ea7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNa8 ea7 gd ea8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNa9 ea8 en2 ea9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNa10 ea9 gd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 0.3 pF on enb: its fall starts gently, since the pass pmos and the sink dumps couple its edge into the pins
XCeb vss enb vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* keeper: once rdy is high, enb is held hard at vss; the slow stack alone lets the supply reach the pass gates
* its gate rk follows rdy over some 0.5 us: a keeper on rdy itself snapped enb's last 70 mV to vss in 2 ns,
* and the pass pmos gates put that step on every pin (3% on isrc0 at ff_hot)
XNk enb rk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPrk rk vss rdy vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCrk vss rk vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* rk emptied at once when rdy falls, so enb can rise
XNrk rk rdyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rdy: about 0.5 us after enb has fallen, gated by go; the sources' dumps let go some 0.3 us after enb
* a long pmos in triode (no res_xhigh_po: false solutions) into 1.9 pF; pmos capacitor, inverted over
* the whole rise to the gate's trip; a copy of en from vdd feeds it, so it draws nothing from vddf
XPe2 en2 itb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNe2 en2 itb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPd ed vss en2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCd vdd ed vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
* ed held empty while enb is high, so rdy's delay starts at the end of the hand-over
XNdf ed enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPy1 rdyb ed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPy2 rdyb go vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNy1 rdyb ed y1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNy2 y1 go vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* drives 100 fF in about 5 ns
XPo rdy rdyb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNo rdy rdyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pb_wake
