.subckt pb_core vdd vss trim0 trim1 trim2 trim3 pg icopy pdi pdib

* pmos mirror, the pg unit: w=7.5 l=4 lvt, two a side, strong inversion for matching
XMp1a xa pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMp1b xa pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMp2a xb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMp2b xb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58

* pmos cascodes: W/L 128, near weak inversion, the least Vdsat in the diode branch's Vsg(Mp)
XMpc1 z1 pcg xa vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=2 nf=8 ad=74.24 as=74.24 pd=512.6 ps=512.6
XMpc2 pg pcg xb vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=2 nf=8 ad=74.24 as=74.24 pd=512.6 ps=512.6
* second cascode on the nmos-diode side only: small drain, it sits on ng
XMpd1 ng pdg z1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* nmos cascodes, lvt as their replica below; Mnd2 small, its drain is on pg
XMnc1 ng ncg ya vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMnc2 z2 ncg yb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMnd2 pg ndg z2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* beta-multiplier pair: M1 W/L 10 moderate inversion, M2 four copies (K = 4) weak inversion
XM1 ya ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2a yb ng rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2b yb ng rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2c yb ng rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2d yb ng rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* nmos cascode replica, a quarter of the core current: two pg units in series
XMrqa mq pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMrqb ndg pg mq vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
* ndg above ncg: the inner cascode Mnc2's Vds, about 0.1 V cold to 0.3 V hot
XRn2a ndg n2a vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRn2b n2a n2b vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRn2c n2b n2c vss sky130_fd_pr__res_high_po w=0.35 l=37.5
XRn2d n2c ncg vss sky130_fd_pr__res_high_po w=0.35 l=37.5
* a quarter copy of M1: ncg stays above ng at any current
XMrn2 ncg ncg rn vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* clamp: pulls ncg up if ng floats above it
XMcl ng ng ncg vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica ladder rn: the main ladder's pattern in w=0.35 l=5 units, trimmed by the same bits
XRBf1 rn bf1 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRBf2 bf1 bf2 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRBf3 bf2 bf3 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRBf4 bf3 bf4 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRBf5 bf4 bf5 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRBf6 bf5 bf6 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRBf7 bf6 bf7 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRBf8 bf7 bf8 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRBq1 bf8 bn1 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRBq2 bf8 bn1 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRBq3 bf8 bn1 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRBq4 bf8 bn1 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRB3a bn1 bn3m vss sky130_fd_pr__res_high_po w=0.35 l=5
XRB3b bn3m bn2 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRB2 bn2 bn3 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRB1a bn3 bn4 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRB1b bn3 bn4 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRB0a bn4 vss vss sky130_fd_pr__res_high_po w=0.35 l=5
XRB0b bn4 vss vss sky130_fd_pr__res_high_po w=0.35 l=5
XRB0c bn4 vss vss sky130_fd_pr__res_high_po w=0.35 l=5
XRB0d bn4 vss vss sky130_fd_pr__res_high_po w=0.35 l=5
* replica ladder switches: W=20 keeps Ron under 2% of a bit-0 segment
XSB3 bn1 trim3 bn2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSB2 bn2 trim2 bn3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSB1 bn3 trim1 bn4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSB0 bn4 trim0 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pmos cascode replica: triode Mrp1 sets Vsd(Mp), Mrp2 a quarter copy of Mpc
XMrp1 rp pcg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=5.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMrp2 pcg pcg rp vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=2 ad=18.56 as=18.56 pd=128.6 ps=128.6
* its sink: a copy of the nmos replica on rn, cascoded by ndg
XMrs3 pcg ndg ws vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMrs2 ws ncg rn vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pdg: follower from pcg, body on its source (isolated p-well in deep n-well)
XMf vdd pcg pdg pdg sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* follower sink on ncg, alive while the guard pulls pg down; l=8 holds it near 1 uA at ff_hot
XMfs pdg ncg vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim ladder R: 21 units w=1.41 l=3.1, dR = a quarter unit
XRf1 rs f1 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XRf2 f1 f2 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XRf3 f2 f3 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XRf4 f3 f4 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XRf5 f4 f5 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XRf6 f5 f6 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XRf7 f6 f7 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XRf8 f7 f8 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XRq1 f8 n1 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XRq2 f8 n1 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XRq3 f8 n1 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XRq4 f8 n1 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* bit 3: 8 dR
XR3a n1 n3m vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XR3b n3m n2 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* bit 2: 4 dR
XR2 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* bit 1: 2 dR
XR1a n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XR1b n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* bit 0: 1 dR
XR0a n4 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XR0b n4 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XR0c n4 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XR0d n4 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1

* trim switches: W=400, about 2.5 ohm each; wider costs 1 MHz rejection at code 8
XS3 n1 trim3 n2 vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=20 ad=116 as=116 pd=800.6 ps=800.6
XS2 n2 trim2 n3 vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=20 ad=116 as=116 pd=800.6 ps=800.6
XS1 n3 trim1 n4 vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=20 ad=116 as=116 pd=800.6 ps=800.6
XS0 n4 trim0 vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=20 ad=116 as=116 pd=800.6 ps=800.6

* icopy: a quarter of M1
XMcp icopy ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* power-down: pg to vdd, ng to vss
* standard vt, l=1: a few pA off into pg at ff_hot, pg at vdd within 0.2 us on
XMpdp pg pdib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdn ng pdi vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pb_core
