* pb_thr: the guard's threshold current, taken from the supply so that it stays alive when the core is dead.
* A res_xhigh_po string from vdd into a diode-connected low-Vt NMOS; a matched NMOS sinks ithr from the
* guard's PMOS diode on the ithr pin (0.3 to 0.7 V below vdd).
*   ithr = (vdd - Vgs) / Rx,  Rx = 8 x 54.75 um of res_xhigh_po at w=0.35 (about 2.9 Mohm at 27 C).
* Band: 0.35 to 0.68 uA simulated at the three corners; 0.30 to 0.86 uA with the resistor's temperature
* coefficient applied by hand. ngspice drops the kit's tc1 of about -2.5e-3/K for res_xhigh_po, so that case
* is run by scaling the resistor's length with rx_lscale (1.18 at ss_cold, 0.80 at ff_hot); the default 1 is
* the plain schematic.
* Block current = resistor branch + ithr, about 2 x ithr (<= 2 uA).

.subckt pb_thr vdd vss ithr
* Rx: eight equal series bodies (one interdigitated string in layout); w=0.35 is the narrowest standard
* width (highest ohms per um); 54.75 um each centres ithr in the band in log terms at ss_cold and ff_hot
XR1 vdd r1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=54.75
XR2 r1 r2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=54.75
XR3 r2 r3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=54.75
XR4 r3 r4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=54.75
XR5 r4 r5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=54.75
XR6 r5 r6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=54.75
XR7 r6 r7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=54.75
XR8 r7 nd vss sky130_fd_pr__res_xhigh_po w=0.35 l=54.75
* diode: low-Vt and weak inversion (W/L 2.5 at 0.5 uA) keeps Vgs at 0.34 to 0.47 V, so that vdd - Vgs,
* and with it ithr, spreads least over the corners; L=8 for matching with the output device
XMd nd nd vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=8 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* output: 1:1 copy of the diode (lowest block current for a given ithr); 160 um2 keeps the copy error
* from mismatch near 1%
XMo ithr nd vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=8 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends pb_thr
