release_low: the core node pg forced to the lower rail and released, trim code 8
* Power-up from a 1 us ramp; at 50 us a kit NMOS (nfet_01v8, W=20 L=0.15) pulls
* xdut.pg to vss, its gate driven with 1 ns edges, for 5 us; then it lets go. With pg at vss the
* core carries its largest current; the loop must come back to A.
* References: each output at 49 us, before the event. settle_us counts from the release at 55 us.
* Figures (benches/settle.ctl): settle_us, iout_min_ua, iout_max_ua.
.include $ROOT/spice/pb_top.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 trim0 trim1 trim2 trim3 isnk0 isnk1 isrc0 isrc1 pb_top
Vsup vsup 0 dc {vdd} pwl(0 0 1u {vdd})
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 1
* force switch: gate high (on) from 50 us to 55 us, low (off) otherwise
Bfg fgd 0 V=v(vdd)*v(fctl)
Vfctl fctl 0 pwl(0 0 50u 0 50.001u 1 55u 1 55.001u 0)
Rfg fgd fg 100
XMf xdut.pg fg 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
.control
set num_threads=1
save i(vl_isnk0) i(vl_isnk1) i(vl_isrc0) i(vl_isrc1) v(xdut.pg)
tran 10n 155u 0 100n
meas tran x0 find i(vl_isnk0) at=49u
meas tran x1 find i(vl_isnk1) at=49u
meas tran x2 find i(vl_isrc0) at=49u
meas tran x3 find i(vl_isrc1) at=49u
meas tran pg_forced find v(xdut.pg) at=54.9u
echo "pg while forced: $&pg_forced V"
let rr0 = -x0
let rr1 = -x1
let rr2 = x2
let rr3 = x3
let tev = 55u
.include $ROOT/benches/settle.ctl
.endc
.end
