wake: wake-up from a settled power-down, pd falling with a 1 ns edge at 5 us, trim code 8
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
* a zero step switches the transient op off: gmin and source stepping stay
optran 1 1 1 0 1u 0
save v(pd) i(vl_isnk0) i(vl_isnk1) i(vl_isrc0) i(vl_isrc1) i(vl_itc) v(xdut.pg) v(rdy) v(xdut.en) v(xdut.alive) v(xdut.xwake.ok) v(xdut.itim) v(xdut.vref) @m.xdut.xmirrors.xnc0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmirrors.xnc1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmirrors.xpc0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmirrors.xpc1.msky130_fd_pr__pfet_01v8_lvt[id]
save v(vdd) v(xdut.ithr) v(xdut.xthr.rt) v(xdut.xthr.r1) v(xdut.xthr.r2) v(xdut.xthr.r3) v(xdut.xthr.r4) v(xdut.xthr.r5) v(xdut.xthr.r6) v(xdut.xthr.r7) v(xdut.xthr.nd)
set thr = xdut.xthr
set ithrn = xdut.ithr
save @m.xdut.xwake.xpb1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xpb2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xpdv.msky130_fd_pr__pfet_01v8[id] @m.xdut.xztc.xpda1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xwake.xps1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xpnk.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xpok.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xpr1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xpr2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xpr3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xpg.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xptie.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xptb1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xptb2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xpx.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xpf.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xpe2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xpgd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xpgi.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xpq1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xpa1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xpa2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xpy1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xpy2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xpo.msky130_fd_pr__pfet_01v8[id]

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
let vhx = @vsup[dc]/2
set vhv = "$&vhx"
echo "operating point, pd low: pg at $&v(xdut.pg) V, en at $&v(xdut.en) V, rdy at $&v(rdy) V"

* pd is set high only after the operating point, so the run starts from the power-down state
alter @vcpd[dc] = 1
alter @vcpd[pwl] = [ 0 1 5e-6 1 5.001e-6 0 ]
* a first run finds the hand-overs, a second takes them at 1 ns: every figure comes from the second
tran 10n 40u 0 20n
set band_at = ( 40u )
.include $ROOT/benches/rails.ctl
let vh = $vhv
let tho = 5.001u
.include $ROOT/benches/handover.ctl
tran 10n 40u 0 20n
.include $ROOT/benches/rails.ctl
* waveforms for the datasheet's wake-up plot (make plots)
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(pd) v(rdy) i(vl_isnk0) i(vl_isrc0) i(vl_itc)
meas tran pg_pd find v(xdut.pg) at=4.9u
meas tran rdy_pd find v(rdy) at=4.9u
echo "in power-down: pg at $&pg_pd V, rdy at $&rdy_pd V"
let rr0 = $r0v
let rr1 = $r1v
let rr2 = $r2v
let rr3 = $r3v
let rr4 = $r4v
let vh = $vhv
let tev = 5.001u
let trdy = tev
.include $ROOT/benches/settle.ctl
.include $ROOT/benches/ready.ctl
.include $ROOT/benches/timer.ctl

* rdy's rise and the outputs then
meas tran t_rdy when v(rdy)=$&vh rise=LAST
let rdy_us = (t_rdy - tev)*1e6
print rdy_us
meas tran e0r find e0 at=$&t_rdy
meas tran e1r find e1 at=$&t_rdy
meas tran e2r find e2 at=$&t_rdy
meas tran e3r find e3 at=$&t_rdy
meas tran e4r find e4 at=$&t_rdy
let er = vector(5)
let er[0] = e0r
let er[1] = e1r
let er[2] = e2r
let er[3] = e3r
let er[4] = e4r
let early_pct = 100*vecmax(er)
print early_pct
let en_to_rdy_ns = (t_rdy - t_en)*1e9
print en_to_rdy_ns

* state that the figures rest on: the detector's output and vref during the wake-up
meas tran vref_max max v(xdut.vref) from=$&tev to=40u
meas tran vref_end find v(xdut.vref) at=40u
meas tran ok_min min v(xdut.xwake.ok) from=$&tev to=40u
echo "after pd falls: vref peaks at $&vref_max V and ends at $&vref_end V, ok at least $&ok_min V"

* pb_wake's running current: every pmos that it draws from vdd, averaged over the last 5 us
let iw = 0*time
let iw = iw + abs(@m.xdut.xwake.xpb1.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xwake.xpb2.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xwake.xpdv.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xztc.xpda1.msky130_fd_pr__pfet_01v8_lvt[id])
let iw = iw + abs(@m.xdut.xwake.xps1.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xwake.xpnk.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xwake.xpok.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xwake.xpr1.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xwake.xpr2.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xwake.xpr3.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xwake.xpg.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xwake.xptie.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xwake.xptb1.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xwake.xptb2.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xwake.xpx.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xwake.xpf.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xwake.xpe2.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xwake.xpgd.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xwake.xpgi.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xwake.xpq1.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xwake.xpa1.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xwake.xpa2.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xwake.xpy1.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xwake.xpy2.msky130_fd_pr__pfet_01v8[id])
let iw = iw + abs(@m.xdut.xwake.xpo.msky130_fd_pr__pfet_01v8[id])
meas tran iwake avg iw from=35u to=40u
let wake_run_ua = iwake*1e6
print wake_run_ua
.endc
.end
