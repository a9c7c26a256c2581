brownout: supply dips to 0.9 V and to 1.2 V with pd low, trim code 8
.include $ROOT/spice/pb_top.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy pb_top
Vsup vsup 0 dc {vdd}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 1
Vcpd cpd 0 0
* breakpoints over the hand-overs (handover.ctl)
Vbp bp 0 pwl(0 0)
.control
set num_threads=1
optran 1 1 1 100n 40u 0
save v(vdd) v(xdut.ithr) v(xdut.xthr.rt) v(xdut.xthr.r1) v(xdut.xthr.r2) v(xdut.xthr.r3) v(xdut.xthr.r4) v(xdut.xthr.r5) v(xdut.xthr.r6) v(xdut.xthr.r7) v(xdut.xthr.nd)
set thr = xdut.xthr
set ithrn = xdut.ithr
save i(vl_isnk0) i(vl_isnk1) i(vl_isrc0) i(vl_isrc1) i(vl_itc) v(rdy) v(xdut.en) v(xdut.alive) v(xdut.itim) v(xdut.pg) @m.xdut.xmirrors.xnc0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmirrors.xnc1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmirrors.xpc0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmirrors.xpc1.msky130_fd_pr__pfet_01v8_lvt[id]

* references: the operating point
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
echo "operating point: pg at $&v(xdut.pg) V, en at $&v(xdut.en) V, rdy at $&v(rdy) V"

* dips of 10 us with 1 us edges: to 0.9 V from 5 us (back at 17 us), to 1.2 V from 50 us (back at 62 us)
alter @vsup[pwl] = [ 0 $vddv 5u $vddv 6u 0.9 16u 0.9 17u $vddv 50u $vddv 51u 1.2 61u 1.2 62u $vddv ]
* a first run finds the hand-overs, a second takes them at 1 ns: every figure comes from the second
tran 20n 100u 0 100n
set band_at = ( 4.9u 49u 100u )
.include $ROOT/benches/rails.ctl
let vh = $vhv
let tho = 0
.include $ROOT/benches/handover.ctl
tran 20n 100u 0 100n
.include $ROOT/benches/rails.ctl
let rr0 = $r0v
let rr1 = $r1v
let rr2 = $r2v
let rr3 = $r3v
let rr4 = $r4v
let vh = $vhv
let tev = 62u
let trdy = 0
.include $ROOT/benches/settle.ctl
.include $ROOT/benches/ready.ctl

* each dip: rdy dropped, the timer emptied, the outputs' settling and rdy after the dip's end
foreach dip 09 12
  if $dip = 09
    let td0 = 6u
    let td1 = 16u
    let tw0 = 17u
    let tw1 = 50u
  else
    let td0 = 51u
    let td1 = 61u
    let tw0 = 62u
    let tw1 = 100u
  end
  let in_dip = (time gt td0) and (time lt td1)
  let rdy_drop = vecmax(in_dip*(v(rdy) lt 0.1*vh))
  let timer_reset = vecmax(in_dip*(v(xdut.itim) lt 0.1*vh))
  .include $ROOT/benches/window.ctl
  let rdy_drop_$dip = rdy_drop
  let timer_reset_$dip = timer_reset
  let settle_dip{$dip}_us = settle_window_us
  let rdy_dip{$dip}_us = rdy_window_us
end
print rdy_drop_09 timer_reset_09 settle_dip09_us rdy_dip09_us
print rdy_drop_12 timer_reset_12 settle_dip12_us rdy_dip12_us
.endc
.end
