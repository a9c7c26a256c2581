supply: idle supply current less the sourced outputs, trim code 8
.include $ROOT/spice/pb_top.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy pb_top
Vsup vsup 0 dc {vdd} pwl(0 0 1u {vdd})
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 1
Vcpd cpd 0 0
.control
set num_threads=1
set thr = xdut.xthr
set ithrn = xdut.ithr
save v(vdd) v(xdut.ithr) v(xdut.xthr.rt) v(xdut.xthr.r1) v(xdut.xthr.r2) v(xdut.xthr.r3) v(xdut.xthr.r4) v(xdut.xthr.r5) v(xdut.xthr.r6) v(xdut.xthr.r7) v(xdut.xthr.nd) i(vsup) i(vl_isrc0) i(vl_isrc1) v(xdut.pg)
tran 10n 61u 0 100n
set band_at = ( 61u )
.include $ROOT/benches/rails.ctl
let iq = -i(vsup) - i(vl_isrc0) - i(vl_isrc1)
meas tran iq_avg avg iq from=56u to=61u
meas tran pg_end find v(xdut.pg) at=61u
echo "pg at the end: $&pg_end V"
let iq_ua = iq_avg*1e6
print iq_ua
.endc
.end
