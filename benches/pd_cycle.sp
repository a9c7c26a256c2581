pd_cycle: power-down pulses and gaps ending in a wake-up, then pd high through a 1 us supply ramp, then pd falling during one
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
optran 1 1 1 100n 40u 0
save v(vdd) v(xdut.ithr) v(xdut.xthr.rt) v(xdut.xthr.r1) v(xdut.xthr.r2) v(xdut.xthr.r3) v(xdut.xthr.r4) v(xdut.xthr.r5) v(xdut.xthr.r6) v(xdut.xthr.r7) v(xdut.xthr.nd) i(vl_isnk0) i(vl_isnk1) i(vl_isrc0) i(vl_isrc1) i(vl_itc) v(rdy) v(xdut.en) v(xdut.alive) v(vdd) v(xdut.pg) @m.xdut.xmirrors.xnc0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmirrors.xnc1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmirrors.xpc0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmirrors.xpc1.msky130_fd_pr__pfet_01v8_lvt[id]

* references: the operating point with pd low
op
set band_at = ( 0 )
.include $ROOT/benches/rails.ctl
let x = -i(vl_isnk0)
set r0v = "$&x"
let x = -i(vl_isnk1)
set r1v = "$&x"
let x = i(vl_isrc0)
set r2v = "$&x"
let x = i(vl_isrc1)
set r3v = "$&x"
let x = -i(vl_itc)
set r4v = "$&x"
let vddx = @vsup[dc]
set vddv = "$&vddx"
let vhx = vddx/2
set vhv = "$&vhx"
echo "operating point, pd low: pg at $&v(xdut.pg) V, en at $&v(xdut.en) V, rdy at $&v(rdy) V"

* pd pattern: pulses of 100 ns, 1 us, 100 us, 10 us and 100 ns with gaps of 100 ns, 1 us, 100 ns and
* 100 us; last fall at 217.4 us
* restart: pd high from 250 us, supply off 252 to 262 us, 1 us ramp with pd high, pd falls at 283 us
* ramp fall: pd high from 315 us, supply off 317 to 327 us, pd falls at 327.5 us, halfway up the ramp
alter @vcpd[pwl] = [ 0 0 5u 0 5.001u 1 5.1u 1 5.101u 0 5.2u 0 5.201u 1 6.2u 1 6.201u 0 7.2u 0 7.201u 1 107.2u 1 107.201u 0 107.3u 0 107.301u 1 117.3u 1 117.301u 0 217.3u 0 217.301u 1 217.4u 1 217.401u 0 250u 0 250.001u 1 283u 1 283.001u 0 315u 0 315.001u 1 327.5u 1 327.501u 0 ]
alter @vsup[pwl] = [ 0 $vddv 252u $vddv 253u 0 262u 0 263u $vddv 317u $vddv 318u 0 327u 0 328u $vddv ]
tran 20n 360u 0 100n
set band_at = ( 4.9u 249u 314u 360u )
.include $ROOT/benches/rails.ctl
let rr0 = $r0v
let rr1 = $r1v
let rr2 = $r2v
let rr3 = $r3v
let rr4 = $r4v
let vh = $vhv
let tev = 327.501u
.include $ROOT/benches/settle.ctl
let tw0 = tev
let tw1 = 360u
.include $ROOT/benches/window.ctl
let rdy_us = rdy_window_us
print rdy_us
let tw0 = 217.401u
let tw1 = 250u
.include $ROOT/benches/window.ctl
let settle_pattern_us = settle_window_us
let rdy_pattern_us = rdy_window_us
print settle_pattern_us rdy_pattern_us
let tw0 = 283.001u
let tw1 = 315u
.include $ROOT/benches/window.ctl
let settle_pd_ramp_us = settle_window_us
let rdy_pd_ramp_us = rdy_window_us
print settle_pd_ramp_us rdy_pd_ramp_us
.endc
.end
