leak: the guard's corrective transistor in normal operation, as a share of the core current, code 8
* ngspice reads a port current only for an instance at the deck's top level, so this deck joins the
* five leaf blocks as spice/pb_top.spice does (kick on pg) instead of instantiating pb_top.
* Power-up from a 1 us ramp, 60 us to settle; leak_pct = 100 * I(kick, into the guard) / I(core
* branch), the core branch current being half of the core's own supply current (two branches; its
* icopy is drawn from the guard, not from vdd). Averaged over the last 5 us.
.include $ROOT/benches/fixture.spice
xcore vdd 0 trim0 trim1 trim2 trim3 pg icopy pb_core
xthr vdd 0 ithr pb_thr
xguard vdd 0 icopy ithr pg pb_guard
xcasbias vdd 0 pg vcn vcp pb_casbias
xmirrors vdd 0 pg vcn vcp isnk0 isnk1 isrc0 isrc1 pb_mirrors
.probe i(xguard,5) i(xcore,1)
Vsup vsup 0 dc {vdd} pwl(0 0 1u {vdd})
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 1
.control
set num_threads=1
tran 10n 61u 0 100n
let ikick = i(xguard:kick)
let ibranch = i(xcore:vdd)/2
meas tran ikick_avg avg ikick from=56u to=61u
meas tran ibranch_avg avg ibranch from=56u to=61u
meas tran pg_end find v(pg) at=61u
echo "pg at the end: $&pg_end V; core branch current: $&ibranch_avg A; corrective current: $&ikick_avg A"
let leak_pct = 100*ikick_avg/ibranch_avg
print leak_pct
.endc
.end
