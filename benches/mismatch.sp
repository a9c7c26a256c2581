mismatch: output pair matching, one mismatch sample a run, trim code 8, settled after a 1 us ramp
.include $ROOT/spice/pb_top.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy pb_top
* supply up in 1 us from rest
Vsup vsup 0 pwl(0 0 1u {vdd})
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 1
Vcpd cpd 0 0
.control
set num_threads=1
set thr = xdut.xthr
set ithrn = xdut.ithr
* a transient from rest, not an .op: under mismatch the op's gmin and source stepping pass points where
* res_xhigh_po's body overflows (`out of range for ^`, 2 of 30 samples at tt), which voids the run; the
* outputs are averaged once the wake-up has released them and settled
save v(vdd) v(xdut.ithr) v(xdut.xthr.rt) v(xdut.xthr.r1) v(xdut.xthr.r2) v(xdut.xthr.r3) v(xdut.xthr.r4) v(xdut.xthr.r5) v(xdut.xthr.r6) v(xdut.xthr.r7) v(xdut.xthr.nd)
save v(xdut.pg) i(vl_isnk0) i(vl_isnk1) i(vl_isrc0) i(vl_isrc1)
tran 10n 60u 0 50n uic
set band_at = ( 60u )
.include $ROOT/benches/rails.ctl
meas tran n0 avg i(vl_isnk0) from=55u to=60u
meas tran n1 avg i(vl_isnk1) from=55u to=60u
meas tran p0 avg i(vl_isrc0) from=55u to=60u
meas tran p1 avg i(vl_isrc1) from=55u to=60u
meas tran pgend find v(xdut.pg) at=60u
echo "pg at 60 us: $&pgend V"
let s0 = -n0
let s1 = -n1
let sink_pct = 100*(s0-s1)/((s0+s1)/2)
let source_pct = 100*(p0-p1)/((p0+p1)/2)
let isnk_ua = (s0+s1)/2*1e6
let isrc_ua = (p0+p1)/2*1e6
echo "mean sink and source currents (uA): $&isnk_ua $&isrc_ua"
print sink_pct source_pct
.endc
.end
