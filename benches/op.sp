op: operating point without the transient fallback, pd low, trim code {trim_code}
.include $ROOT/spice/pb_top.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy pb_top
.param b0={trim_code-2*floor(trim_code/2)} b1={floor(trim_code/2)-2*floor(trim_code/4)}
.param b2={floor(trim_code/4)-2*floor(trim_code/8)} b3={floor(trim_code/8)}
Vsup vsup 0 dc {vdd}
Vc0 c0 0 {b0}
Vc1 c1 0 {b1}
Vc2 c2 0 {b2}
Vc3 c3 0 {b3}
Vcpd cpd 0 dc 0
.control
set num_threads=1
* a zero step switches the transient op off: gmin and source stepping stay
optran 1 1 1 0 1u 0
save v(vdd) v(xdut.xthr.rt) v(xdut.xthr.r1) v(xdut.xthr.r2) v(xdut.xthr.r3) v(xdut.xthr.r4) v(xdut.xthr.r5) v(xdut.xthr.r6) v(xdut.xthr.r7) v(xdut.xthr.nd) v(xdut.ithr)
save v(xdut.pg) i(vl_isnk0) i(vl_isnk1) i(vl_isrc0) i(vl_isrc1) i(vl_itc) v(rdy)
let level = 0
.include $ROOT/benches/op.ctl
.endc
.end
