* toy top cell with a false root in its pb_thr stand-in (test input)
* the pins of pb_top, pg an internal net as in the macro, the leaf from the netlist that the deck
* includes first; rdy held low and itc sinking 10 uA as a macro's pins would
* stand-ins for the nets the driver reads: pb_thr's chain under xthr and ithr, inside their rails and
* bands but for rt, which sits at -1 V while pg is within 1.300 to 1.310 V (a false root that the
* same pg brings back, so refining cannot cure it); alive, en and ok as in toy_top.spice
.subckt pb_top vdd vss trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy
xcore vdd vss trim0 trim1 trim2 trim3 pg isrc0 toy_core
xthr vdd vss ithr pg toy_thr
xwake vdd vss pg alive en toy_wake
Rrdy rdy vss 1meg
Iitc itc vss 10u
Rpd pd vss 1meg
.ends pb_top

* rt at 0.92 vdd, nd at 0.31 vdd (0.55 V), ithr 0.5 V under vdd
.subckt toy_thr vdd vss ithr pg
Brt rt vss V = (v(pg,vss) > 1.3 && v(pg,vss) < 1.31) ? -1 : 0.92 * v(vdd,vss)
R1 rt r1 100k
R2 r1 r2 100k
R3 r2 r3 100k
R4 r3 r4 100k
R5 r4 r5 100k
R6 r5 r6 100k
R7 r6 r7 100k
R8 r7 nd 100k
Rnd nd vss 400k
Ri1 vdd ithr 500k
Ri2 ithr vss 1.3meg
.ends toy_thr

.subckt toy_wake vdd vss pg alive en
Balive alive vss V = v(vdd,vss) * 0.5 * (1 - tanh((v(pg,vss) - 1.2005) / 1m))
Ben en vss V = v(vdd,vss)
Bok ok vss V = v(vdd,vss)
.ends toy_wake
