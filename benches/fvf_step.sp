fvf_step: guard follower loops, 5% current step into the active input node
* icopy and ithr are read at the guard's ports, so the leaves are joined here as in pb_top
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
.probe i(xguard,3) i(xguard,4)
Vsup vsup 0 dc {vdd}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 1
Vcpd cpd 0 0
* rescue hold of pg
Vhold hold 0 dc {vdd}
Rhold hold pg 1e12
* current step at 2 us, gain set per state
Vu ustep 0 pwl(0 0 2u 0 2.001u 1)
Gc 0 xguard.sgc ustep 0 0
Gt 0 xguard.sgt ustep 0 0
.options reltol=1e-5 vntol=1e-9
.control
set num_threads=1
set thr = xthr
set ithrn = ithr
* a zero step switches the transient op off: gmin and source stepping stay
optran 1 1 1 0 1u 0
let worst = -1e9
let valid = 0
* normal operation, step into sgc
op
set band_at = ( 0 )
.include $ROOT/benches/rails.ctl
let ic = abs(i(xguard:icopy))
let step = 0.05*ic
set stepv = "$&step"
echo "normal: icopy $&ic A, step $&step A"
alter @gc[gain] = $stepv
tran 1n 12u 0 2n
set band_at = ( 12u )
.include $ROOT/benches/rails.ctl
meas tran vbefore find v(xguard.sgc) at=1.99u
meas tran vafter avg v(xguard.sgc) from=11u to=12u
meas tran vmax max v(xguard.sgc) from=2u to=12u
meas tran vmin min v(xguard.sgc) from=2u to=12u
let dv = vafter - vbefore
if abs(dv) > 1e-7
  if dv > 0
    let os = 100*(vmax - vafter)/dv
  else
    let os = 100*(vafter - vmin)/(-dv)
  end
  echo "normal: settled change $&dv V, overshoot $&os %"
  let worst = os
  let valid = valid + 1
else
  echo "normal: settled change $&dv V is not above 100 x vntol: no value"
end
* rescue, pg at vdd, step into sgt
alter @gc[gain] = 0
alter @rhold[resistance] = 1
op
set band_at = ( 0 )
.include $ROOT/benches/rails.ctl
let it = abs(i(xguard:ithr))
let step = 0.05*0.75*it
set stepv = "$&step"
echo "rescue: ithr $&it A, step $&step A"
alter @gt[gain] = $stepv
tran 1n 12u 0 2n
set band_at = ( 12u )
.include $ROOT/benches/rails.ctl
meas tran vbefore find v(xguard.sgt) at=1.99u
meas tran vafter avg v(xguard.sgt) from=11u to=12u
meas tran vmax max v(xguard.sgt) from=2u to=12u
meas tran vmin min v(xguard.sgt) from=2u to=12u
meas tran pgr find v(pg) at=1.99u
echo "rescue: pg at $&pgr V"
let dv = vafter - vbefore
if abs(dv) > 1e-7
  if dv > 0
    let os = 100*(vmax - vafter)/dv
  else
    let os = 100*(vafter - vmin)/(-dv)
  end
  echo "rescue: settled change $&dv V, overshoot $&os %"
  if os > worst
    let worst = os
  end
  let valid = valid + 1
else
  echo "rescue: settled change $&dv V is not above 100 x vntol: no value"
end
if valid = 2
  let overshoot_pct = worst
  print overshoot_pct
else
  echo "no overshoot figure: a state gave no settled change"
end
.endc
.end
