* pb_core: self-biased beta-multiplier core of pucker-bias, 2 x 5 uA at tt and trim code 8.
*
* I = dVgs/R with dVgs = Vgs(M1) - Vgs(M2): M2 is four copies of M1 (K = 4) in weak inversion, M1 in
* moderate inversion, so I ~ n*UT*ln(K)/R plus M1's moderate-inversion share; the current is PTAT
* and scales as 1/R. R is a ladder of 21 equal res_high_po units (w=1.41 l=2.6, about 1.0 kohm each,
* heads included) with NMOS switches across the binary segments at its low end:
*   R(code) = 33*dR + (bit3 ? Ron : 8*dR) + (bit2 ? Ron : 4*dR) + (bit1 ? Ron : 2*dR) + (bit0 ? Ron : dR)
* with dR = Ru/4, so code 8 (1000) is nominal (40*dR), code 0 is +20% and code 15 is -17.5% in R.
* The PMOS mirror (pfet_01v8_lvt, unit w=5 l=4 at about 2.5 uA) is strong inversion, gm/Id about 7,
* and each side is a low-voltage cascode self-biased by a resistor in the diode branch:
*   pg  = drain of Mpc2 = PMOS gate line (the loop's high-impedance node, broken by the loop-break
*         driver); pcg = pg - I*Rbp is the PMOS cascode gate;
*   ncg = drain of Mpc1 = NMOS cascode gate; ng = ncg - I*Rbn = drain of Mnc1 = NMOS gate line.
* icopy sinks a copy of the core current (about 1/4) through Mcp on the NMOS gate line; the guard
* compares it with its threshold and pulls pg down while it is too small (the core's kick).
* The dead state (pg at vdd, no current) is a solution of this block alone; pb_guard removes it.
*
* Ports: vdd vss trim0 trim1 trim2 trim3 pg icopy
* Junction areas: ad=as=W*0.29, pd=ps=2*(W+0.29) (um), per device.

.subckt pb_core vdd vss trim0 trim1 trim2 trim3 pg icopy

* --- PMOS mirror: 2 units a side, the unit that pb_casbias and pb_mirrors copy (w=5 l=4, 20 um2,
*     2.5 uA: about 2 uA/square, gm/Id about 7 at tt; long L for output resistance and matching).
XMp1a xa pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMp1b xa pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMp2a xb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMp2b xb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* --- PMOS cascodes: wide (W/L 16) so they sit near weak inversion and need little Vsd (their
*     Vsd = Vsg(Mpc) - I*Rbp, tightest at ff_hot where the lvt threshold is lowest); L=3 for gm*ro:
*     Mpc1's drain is fixed to vss while Mpc2's follows vdd, and what Mpc1 lets through to Mp1's
*     drain unbalances the mirror, which the loop multiplies about tenfold (L=1 gave 38 dB DC
*     rejection of the core alone at ss_cold, L=3 gives 44 dB).
XMpc1 ncg pcg xa vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMpc2 pg pcg xb vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58

* --- Cascode self-bias resistors (res_high_po, same material as R, so I*Rb tracks dVgs = I*R):
*     Rbp about 37 kohm: I*Rbp about 0.19 V (ss_cold), 0.24 V (tt), 0.33 V (ff_hot), about the Vsd of
*     Mp1 and Mp2 (0.09 to 0.11 V above their Vdsat); it is PTAT while the cascode's threshold falls
*     with temperature, so the window is narrow: Mpc sits at the edge of saturation at ff_hot;
*     Rbn about 37 kohm: I*Rbn = the Vds of M1 and M2 plus the cascode's body effect.
XRbp pg pcg vss sky130_fd_pr__res_high_po w=0.35 l=40
XRbn ncg ng vss sky130_fd_pr__res_high_po w=0.35 l=40

* --- NMOS cascodes: W/L 10 (weak inversion at 5 uA, little Vds needed), L=2 for gm*ro, which keeps
*     M2's drain still when pcg moves with vdd (the core's DC rejection).
XMnc1 ng ncg ya vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMnc2 pcg ncg yb vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* --- The beta-multiplier pair: M1 W/L 10 at 5 uA (0.5 uA/square, moderate inversion); M2 is four
*     repeated copies of M1 (K = 4, 0.125 uA/square, weak inversion, IC about 0.1): the untrimmed
*     current then follows n*UT/R rather than 1/(mu*R^2) (7.5 to 15 uA outputs over the corners).
XM1 ya ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2a yb ng rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2b yb ng rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2c yb ng rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2d yb ng rs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* --- Trim ladder R, 21 equal units Ru (res_high_po w=1.41 l=2.6: heads about 220 ohm + body), so
*     every segment tracks every other in process and temperature; dR = Ru/4 = 2.5% of nominal R.
* fixed part: 8 units in series + 4 in parallel = 33*dR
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
* bit 3: 2 units in series = 8*dR
XR3a n1 n3m vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XR3b n3m n2 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* bit 2: 1 unit = 4*dR
XR2 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* bit 1: 2 units in parallel = 2*dR
XR1a n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XR1b n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* bit 0: 4 units in parallel = dR
XR0a n4 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XR0b n4 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XR0c n4 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XR0d n4 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1

* --- Trim switches, gate on the trim pin (0 or vdd), source within 50 mV of vss. W=160 L=0.15
*     gives Ron about 5 ohm each (tt), so all four closed (code 15) add about 20 ohm = 0.25% of R;
*     Ron goes as 1/(vdd-Vt), so that 0.25% is also the most the switches take from DC rejection
*     (about 50 dB alone). Regular Vt (not lvt) keeps the off switches' leakage at ff_hot negligible.
XS3 n1 trim3 n2 vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58
XS2 n2 trim2 n3 vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58
XS1 n3 trim1 n4 vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58
XS0 n4 trim0 vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58

* --- icopy: a quarter of M1 (W=5 L=2) on the NMOS gate line; sinks about 1.3 uA at tt, code 8
*     (a little over I/4: its drain sits near vdd-0.7 V, M1's near 0.1 V).
XMcp icopy ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends pb_core
