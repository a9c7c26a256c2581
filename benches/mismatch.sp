mismatch: output pair matching, one mismatch sample a run, trim code 8
.include $ROOT/spice/pb_top.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy pb_top
Vsup vsup 0 dc {vdd}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 1
Vcpd cpd 0 0
.control
set num_threads=1
set thr = xdut.xthr
set ithrn = xdut.ithr
* where gmin and source stepping fail, ngspice falls back to a transient op; it must run past the wake-up
* timer (alive to en, up to 12 us), so it runs 40 us rather than its default 10 us
optran 1 1 1 100n 40u 0
op
set band_at = ( 0 )
.include $ROOT/benches/rails.ctl
echo "pg at the operating point: $&v(xdut.pg) V"
let s0 = -i(vl_isnk0)
let s1 = -i(vl_isnk1)
let p0 = i(vl_isrc0)
let p1 = i(vl_isrc1)
let sink_pct = 100*(s0-s1)/((s0+s1)/2)
let source_pct = 100*(p0-p1)/((p0+p1)/2)
let isnk_ua = (s0+s1)/2*1e6
let isrc_ua = (p0+p1)/2*1e6
echo "mean sink and source currents (uA): $&isnk_ua $&isrc_ua"
print sink_pct source_pct
.endc
.end
