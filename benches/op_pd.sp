op_pd: operating point without the transient fallback, pd high, trim code 8
.include $ROOT/spice/pb_top.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy pb_top
Vsup vsup 0 dc {vdd}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 1
Vcpd cpd 0 dc 0
.control
set num_threads=1
* a zero step switches the transient op off: gmin and source stepping stay
optran 1 1 1 0 1u 0
save v(xdut.pg) i(vl_isnk0) i(vl_isnk1) i(vl_isrc0) i(vl_isrc1) i(vl_itc) v(rdy)
let level = 1
.include $ROOT/benches/op.ctl
.endc
.end
