.subckt pb_mirrors vdd vss pg vcn vcp isnk0 isnk1 isrc0 isrc1 en enb

* source isrc0: 8 strings of 2 pg units (480 um2), twice a core branch
XPS00t m00 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS00b ns0  pg m00 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS01t m01 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS01b ns0  pg m01 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS02t m02 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS02b ns0  pg m02 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS03t m03 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS03b ns0  pg m03 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS04t m04 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS04b ns0  pg m04 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS05t m05 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS05b ns0  pg m05 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS06t m06 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS06b ns0  pg m06 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS07t m07 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS07b ns0  pg m07 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
* cascode W/L 20, l=1.5: no wider, its drain junction to the n-well sits on the pin
XPC0 ds0 vcp ns0 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* source isrc1
XPS10t m10 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS10b ns1  pg m10 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS11t m11 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS11b ns1  pg m11 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS12t m12 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS12b ns1  pg m12 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS13t m13 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS13b ns1  pg m13 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS14t m14 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS14b ns1  pg m14 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS15t m15 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS15b ns1  pg m15 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS16t m16 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS16b ns1  pg m16 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS17t m17 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPS17b ns1  pg m17 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPC1 ds1 vcp ns1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 nf=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* sink reference: 4 strings of 2 pg units, half a source main
XPR0t mr0 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPR0b nr   pg mr0 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPR1t mr1 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPR1b nr   pg mr1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPR2t mr2 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPR2b nr   pg mr2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPR3t mr3 pg vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPR3b nr   pg mr3 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
* half a source cascode at half its current
XPCR ng vcp nr vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* half a sink cascode; its drain is the sink gate line ng
XNCR ng vcn yr vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* nmos unit w=3.5 l=5, gm/Id about 7.7 at tt; the diode is one unit
XNR yr ng vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=5 ad=1.015 as=1.015 pd=7.58 ps=7.58

* sink isnk0: two nmos units at twice the diode current
XNS0a y0 ng vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XNS0b y0 ng vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=5 ad=1.015 as=1.015 pd=7.58 ps=7.58
* cascode W/L 20, lvt as its replica in pb_casbias
XNC0 dk0 vcn y0 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* sink isnk1
XNS1a y1 ng vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XNS1b y1 ng vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XNC1 dk1 vcn y1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* pg to vdd: eight of 400 um2 lvt, inverted at the least Vsg (ff_hot); sized for 1 MHz
XCPG0 vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XCPG1 vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XCPG2 vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XCPG3 vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XCPG4 vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XCPG5 vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XCPG6 vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XCPG7 vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
* ng to vss: four of 200 um2, about 250 times ng's stray to vdd
XCNG0 vss ng vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCNG1 vss ng vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCNG2 vss ng vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCNG3 vss ng vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* cascode gates: vcp to vdd (doubled for 10 MHz), vcn to vss
XCVCP vdd vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=5 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCVCN vss vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* steering at the cascodes' drains: to the pin while en is high, to the dump while en is low
* sources: lvt pair, 10 to 30 mV at 10 uA with the pin at 0.9 V; the nmos small, its gate follows vdd
* each pmos in its own n-well on its pin-side or dump-side node, never vdd: a well at vdd couples the supply into the pin
XTS0n ds0 en isrc0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTS0p ds0 enb isrc0 isrc0 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTS1n ds1 en isrc1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTS1p ds1 enb isrc1 isrc1 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sinks: lvt nmos carries; standard pmos, since an lvt one dumped at vdd leaks 0.3 uA at ff_hot
XTK0n dk0 en isnk0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTK0p dk0 enb isnk0 dk0 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTK1n dk1 en isnk1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTK1p dk1 enb isnk1 dk1 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dumps held near the pin's level, so the hand-over moves little charge
* sources: lvt pmos to vss, gate on ed, the drain held about a threshold up, below the pin
* a source's current reaches the pin through its pass pmos only (the pass nmos has its source on the pin),
* so its dump lets go only once enb is low: ed is en delayed by about 0.3 us, emptied at once by enb
XDS0 vss ed ds0 ds0 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDS1 vss ed ds1 ds1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPED ed vss en vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCED vss ed vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNED ed enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sinks: lvt followers from vdd on enb, their source about 1 V, above the pin
XDK0 vdd enb dk0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDK1 vdd enb dk1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* route estimates on the output ports
CW0 isnk0 vss 5f
CW1 isnk1 vss 5f
CW2 isrc0 vss 5f
CW3 isrc1 vss 5f
.ends pb_mirrors
