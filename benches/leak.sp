leak: corrective drain current over the core branch current, trim code 8
* ngspice reads a port current only for an instance at the deck's top, so the leaves are joined here as in pb_top
.include $ROOT/benches/fixture.spice
xcore vdd 0 trim0 trim1 trim2 trim3 pg icopy pdi pdib pb_core
xthr vdd 0 ithr pdi pb_thr
xguard vdd 0 icopy ithr pg pdi alive itim pb_guard
xcasbias vdd 0 pg vcn vcp pdi pdib pb_casbias
xmirrors vdd 0 pg vcn vcp isnk0 isnk1 isrc0 isrc1 en enb pb_mirrors
xztc vdd 0 trim0 trim1 trim2 trim3 pg itc en enb vcn vcp vref idet pb_ztc
xwake vdd 0 pd alive itim vref idet pdi pdib en enb rdy pb_wake
Cr_pg_vdd pg vdd 10f $ route estimates as in pb_top
Cr_pg_vss pg 0 2f
Cr_icopy icopy 0 5f
Cr_ithr ithr 0 3f
Cr_pdi pdi 0 10f
Cr_pdib pdib 0 10f
Cr_en en 0 10f
Cr_enb enb 0 10f
Cr_alive alive 0 3f
Cr_itim itim 0 3f
Cr_vref vref 0 3f
.probe i(xguard,5)
Vsup vsup 0 dc {vdd} pwl(0 0 1u {vdd})
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 1
Vcpd cpd 0 0
* a copy of pb_core's pg pull-up (Mpdp), off as in operation, its drain held at pg by the bench: its current
* is the pull-up's leak into pg, read where a drawn pb_core would rename the device itself
XMrep prep vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Erep prep 0 pg 0 1
.control
set num_threads=1
set thr = xthr
set ithrn = ithr
tran 10n 61u 0 100n
set band_at = ( 61u )
.include $ROOT/benches/rails.ctl
let ikick = i(xguard:kick)
* the core branch is read as half of isrc0, a copy of pg at twice a branch
let ibranch = i(vl_isrc0)/2
meas tran ikick_avg avg ikick from=56u to=61u
meas tran ibranch_avg avg ibranch from=56u to=61u
meas tran pg_end find v(pg) at=61u
echo "pg at the end: $&pg_end V; core branch current: $&ibranch_avg A; corrective current: $&ikick_avg A"
let leak_pct = 100*ikick_avg/ibranch_avg
print leak_pct
meas tran ipull_avg avg i(erep) from=56u to=61u
let pullup_pct = 100*abs(ipull_avg)/ibranch_avg
let leak_total_pct = leak_pct + pullup_pct
print pullup_pct leak_total_pct
.endc
.end
