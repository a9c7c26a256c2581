ramp_slow: power-up from a 1 ms supply ramp, trim code 8
.include $ROOT/spice/pb_top.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy pb_top
Vsup vsup 0 dc {vdd}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 1
Vcpd cpd 0 0
* gear: at 1 us steps along the ramp the trapezoidal rule rings the sink pins from point to point
.options method=gear
* breakpoints over the hand-overs (handover.ctl)
Vbp bp 0 pwl(0 0)
.control
set num_threads=1
save v(vdd) v(xdut.ithr) v(xdut.xthr.rt) v(xdut.xthr.r1) v(xdut.xthr.r2) v(xdut.xthr.r3) v(xdut.xthr.r4) v(xdut.xthr.r5) v(xdut.xthr.r6) v(xdut.xthr.r7) v(xdut.xthr.nd)
set thr = xdut.xthr
set ithrn = xdut.ithr
* a zero step switches the transient op off: gmin and source stepping stay
optran 1 1 1 0 1u 0
save i(vl_isnk0) i(vl_isnk1) i(vl_isrc0) i(vl_isrc1) v(vdd) v(xdut.pg) v(xdut.itim) v(xdut.xwake.ok) v(xdut.vref) i(vl_itc) v(rdy) v(xdut.en) v(xdut.alive) @m.xdut.xmirrors.xnc0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmirrors.xnc1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmirrors.xpc0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmirrors.xpc1.msky130_fd_pr__pfet_01v8_lvt[id]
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
echo "operating point: pg at $&v(xdut.pg) V"
* the ramp is set only after the operating point: a failed op falls back to a transient op, which
* would solve the circuit at the ramp's t = 0 value, a 0 V supply
let vddx = @vsup[dc]
set vddv = "$&vddx"
let vhx = vddx/2
set vhv = "$&vhx"
echo "operating point: en at $&v(xdut.en) V, rdy at $&v(rdy) V"
alter @vsup[pwl] = [ 0 0 1e-3 $vddv ]
* a first run finds the hand-overs, a second takes them at 1 ns: every figure comes from the second
tran 100n 1.1m 0 1u
set band_at = ( 1.1m )
.include $ROOT/benches/rails.ctl
let vh = $vhv
let tho = 0.5m
.include $ROOT/benches/handover.ctl
tran 100n 1.1m 0 1u
.include $ROOT/benches/rails.ctl
let rr0 = $r0v
let rr1 = $r1v
let rr2 = $r2v
let rr3 = $r3v
let rr4 = $r4v
let vh = $vhv
* rdy is judged once the ramp is under way: the transient starts from the operating point at full supply
let trdy = 0.5m
let tev = 1m
meas tran ok_end find v(xdut.xwake.ok) at=1.1m
meas tran itim_end find v(xdut.itim) at=1.1m
meas tran en_end find v(xdut.en) at=1.1m
meas tran vref_end find v(xdut.vref) at=1.1m
echo "at the end: detector ok $&ok_end V, timer node $&itim_end V, en $&en_end V, vref $&vref_end V"
.include $ROOT/benches/settle.ctl
.include $ROOT/benches/ready.ctl

* the supply at the pin when rdy first rises on the ramp
meas tran t_rdy_up when v(rdy)=$&vh rise=1 from=0.5m
meas tran rdy_vdd_v find v(vdd) at=t_rdy_up
.endc
.end
