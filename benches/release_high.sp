release_high: pg forced to vdd for 5 us and released, trim code 8
.include $ROOT/spice/pb_top.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy pb_top
Vsup vsup 0 dc {vdd} pwl(0 0 1u {vdd})
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 1
Vcpd cpd 0 0
* force switch, on from 50 to 55 us
Bfg fgd 0 V=v(vdd)*v(fctl)
Vfctl fctl 0 pwl(0 1 50u 1 50.001u 0 55u 0 55.001u 1)
Rfg fgd fg 100
XMf xdut.pg fg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
.control
set num_threads=1
set thr = xdut.xthr
set ithrn = xdut.ithr
save v(vdd) v(xdut.ithr) v(xdut.xthr.rt) v(xdut.xthr.r1) v(xdut.xthr.r2) v(xdut.xthr.r3) v(xdut.xthr.r4) v(xdut.xthr.r5) v(xdut.xthr.r6) v(xdut.xthr.r7) v(xdut.xthr.nd) i(vl_isnk0) i(vl_isnk1) i(vl_isrc0) i(vl_isrc1) i(vl_itc) v(xdut.pg)
tran 10n 155u 0 100n
set band_at = ( 49u 155u )
.include $ROOT/benches/rails.ctl
meas tran x0 find i(vl_isnk0) at=49u
meas tran x1 find i(vl_isnk1) at=49u
meas tran x2 find i(vl_isrc0) at=49u
meas tran x3 find i(vl_isrc1) at=49u
meas tran x4 find i(vl_itc) at=49u
meas tran pg_forced find v(xdut.pg) at=54.9u
echo "pg while forced: $&pg_forced V"
let rr0 = -x0
let rr1 = -x1
let rr2 = x2
let rr3 = x3
let rr4 = -x4
let tev = 55u
.include $ROOT/benches/settle.ctl
.endc
.end
