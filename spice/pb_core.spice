.subckt pb_core vdd vss trim0 trim1 trim2 trim3 pg icopy
XMp1a xa pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMp1b xa pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMp2a xb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMp2b xb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMpc1 z1 pcg xa vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=2 nf=8 ad=74.24 as=74.24 pd=512.6 ps=512.6
XMpd1 ng pdg z1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMpc2 pg pcg xb vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=2 nf=8 ad=74.24 as=74.24 pd=512.6 ps=512.6
XMnc1 ng ncg ya vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMnc2 z2 ncg yb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMnd2 pg ndg z2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1 ya ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2a yb ng rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2b yb ng rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2c yb ng rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2d yb ng rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMrqa mq pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMrqb ndg pg mq vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XRn2 ndg ncg vss sky130_fd_pr__res_high_po w=0.35 l=153
XMrn2 ncg ncg rn vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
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
XSB3 bn1 trim3 bn2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSB2 bn2 trim2 bn3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSB1 bn3 trim1 bn4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSB0 bn4 trim0 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMrp1 rp pcg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=5.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMrp2 pcg pcg rp vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=2 ad=18.56 as=18.56 pd=128.6 ps=128.6
XMrs3 pcg ndg ws vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMrs2 ws ncg rn vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMf vdd pcg pdg pdg sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfs pdg ncg vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
XR3a n1 n3m vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XR3b n3m n2 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XR2 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XR1a n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XR1b n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XR0a n4 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XR0b n4 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XR0c n4 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XR0d n4 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XS3 n1 trim3 n2 vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=20 ad=116 as=116 pd=800.6 ps=800.6
XS2 n2 trim2 n3 vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=20 ad=116 as=116 pd=800.6 ps=800.6
XS1 n3 trim1 n4 vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=20 ad=116 as=116 pd=800.6 ps=800.6
XS0 n4 trim0 vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=20 ad=116 as=116 pd=800.6 ps=800.6
XMcp icopy ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcl ng ng ncg vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pb_core
