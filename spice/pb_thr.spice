.subckt pb_thr vdd vss ithr pdi
* power-down cut at the resistor's top: about 2 kohm on, under 0.1% of Rx
XMpd rt pdi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold resistor, one array
XR1 rt r1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=56.2 $ narrowest width; l centres ithr in its band
XR2 r1 r2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=56.2
XR3 r2 r3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=56.2
XR4 r3 r4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=56.2
XR5 r4 r5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=56.2
XR6 r5 r6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=56.2
XR7 r6 r7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=56.2
XR8 r7 nd vss sky130_fd_pr__res_xhigh_po w=0.35 l=56.2

* diode and copy
XMd nd nd vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=8 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt, weak inversion: least Vgs spread; l=8 to match Mo
XMo ithr nd vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=8 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1:1 copy, least block current; 160 um2 for matching
.ends pb_thr
