pd_idle: supply current and output currents in a settled power-down, trim code 8
.include $ROOT/spice/pb_top.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy pb_top
Vsup vsup 0 dc {vdd} pwl(0 0 1u {vdd})
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 1
Vcpd cpd 0 1
.control
set num_threads=1
set thr = xdut.xthr
set ithrn = xdut.ithr
save v(vdd) v(xdut.ithr) v(xdut.xthr.rt) v(xdut.xthr.r1) v(xdut.xthr.r2) v(xdut.xthr.r3) v(xdut.xthr.r4) v(xdut.xthr.r5) v(xdut.xthr.r6) v(xdut.xthr.r7) v(xdut.xthr.nd) i(vsup) i(vl_isnk0) i(vl_isnk1) i(vl_isrc0) i(vl_isrc1) i(vl_itc) v(xdut.pg) v(rdy) v(xdut.en)
* supply ramped with pd high throughout; read over the last 20 us of 100 us
tran 100n 100u 0 100n
set band_at = ( -1 )
.include $ROOT/benches/rails.ctl
let w = time gt 80u
meas tran idd avg i(vsup) from=80u to=100u
let idd_pd_na = -idd*1e9
print idd_pd_na
let i0 = vecmax(w*abs(i(vl_isnk0)))
let i1 = vecmax(w*abs(i(vl_isnk1)))
let i2 = vecmax(w*abs(i(vl_isrc0)))
let i3 = vecmax(w*abs(i(vl_isrc1)))
let i4 = vecmax(w*abs(i(vl_itc)))
let io = vector(5)
let io[0] = i0
let io[1] = i1
let io[2] = i2
let io[3] = i3
let io[4] = i4
let iout_pd_na = 1e9*vecmax(io)
echo "outputs isnk0 isnk1 isrc0 isrc1 itc (nA): $&io"
meas tran pg_end find v(xdut.pg) at=100u
meas tran rdy_end find v(rdy) at=100u
meas tran en_end find v(xdut.en) at=100u
echo "pg at $&pg_end V, en at $&en_end V, rdy at $&rdy_end V"
print iout_pd_na
.endc
.end
