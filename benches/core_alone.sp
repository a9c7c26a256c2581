core_alone: pb_core alone, branch current, supply slope and pmos margins, codes 0, 8, 15
xcore vdd 0 trim0 trim1 trim2 trim3 pg icopy 0 vdd pb_core
Vsup vsup 0 dc {vdd}
Rsup vsup vdd 1

* trim pins from vdd-referred levels through 1 kohm
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 1
Bt0 t0d 0 V=v(vdd)*v(c0)
Bt1 t1d 0 V=v(vdd)*v(c1)
Bt2 t2d 0 V=v(vdd)*v(c2)
Bt3 t3d 0 V=v(vdd)*v(c3)
Rt0 t0d trim0 1k
Rt1 t1d trim1 1k
Rt2 t2d trim2 1k
Rt3 t3d trim3 1k

* icopy load: the guard's diode, four lvt units w=2 l=4
XPd1 icopy icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPd2 icopy icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPd3 icopy icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPd4 icopy icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pg load: a pmos capacitor to vdd, about the 20 pF that pg sees in the macro
XCpg vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=20 nf=6 ad=34.8 as=34.8 pd=240.6 ps=240.6

* The core alone keeps its dead state (pg at vdd): each point is the end of a start-up transient from
* rest with a 5 uA kick out of pg at 1 us; pg is printed so that a dead state shows.
Ikick pg 0 pwl(0 0 1u 0 1.1u 5u 3u 5u 3.1u 0)
* tight tolerances: the slope comes from two runs 10 mV apart
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
op
let vlo = v(vsup)
let vhi = v(vsup) + 0.01
set vlos = "$&vlo"
set vhis = "$&vhi"
save v(pg)
set ws = 0
set wm = 1
foreach code 0 8 15
  * trim bits
  let b0 = 0
  let b1 = 0
  let b2 = 0
  let b3 = 0
  if $code = 8
    let b3 = 1
  end
  if $code = 15
    let b0 = 1
    let b1 = 1
    let b2 = 1
    let b3 = 1
  end
  alter @vc0[dc] = b0
  alter @vc1[dc] = b1
  alter @vc2[dc] = b2
  alter @vc3[dc] = b3

  * settled point at vdd
  alter @vsup[dc] = $vlos
  tran 20n 60u 0 200n uic
  let i_1 = @m.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
  let pgv = v(pg)[length(v(pg))-1]
  let m_mp1 = abs(@m.xcore.xmp1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xmp1a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_mp2 = abs(@m.xcore.xmp2a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xmp2a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_mpc1 = abs(@m.xcore.xmpc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xmpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_mpc2 = abs(@m.xcore.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  set iv = "$&i_1"
  set pgs = "$&pgv"
  set mp1s = "$&m_mp1"
  set mp2s = "$&m_mp2"
  set mpc1s = "$&m_mpc1"
  set mpc2s = "$&m_mpc2"

  * and 10 mV above
  alter @vsup[dc] = $vhis
  tran 20n 60u 0 200n uic
  let i_2 = @m.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
  let slope = abs(100*(i_2 - $iv)/$iv/0.01)

  let m = vector(4)
  let m[0] = $mp1s
  let m[1] = $mp2s
  let m[2] = $mpc1s
  let m[3] = $mpc2s
  let mmin = vecmin(m)
  let iua = $iv*1e6
  let pgv = $pgs
  echo "code $code: pg $&pgv V, core branch $&iua uA, slope $&slope %/V"
  echo "code $code: Vds - Vdsat (V), Mp1 Mp2 Mpc1 Mpc2: $&m"
  if slope > $ws
    set ws = "$&slope"
  end
  if mmin < $wm
    set wm = "$&mmin"
  end
  set ua$code = "$&iua"
  set pg$code = "$&pgv"
  set mg$code = "$&mmin"
end

* code 8 gives the branch current; pg at each code shows a dead state (pg near vdd)
let core_ua = $ua8
let core_c0_ua = $ua0
let core_c15_ua = $ua15
let pg_c0_v = $pg0
let pg_c8_v = $pg8
let pg_c15_v = $pg15
let core_slope_pct_per_v = $ws
let core_margin_mv = $wm*1000
let core_margin_c0_mv = $mg0*1000
let core_margin_c8_mv = $mg8*1000
let core_margin_c15_mv = $mg15*1000
print core_ua core_c0_ua core_c15_ua pg_c0_v pg_c8_v pg_c15_v
print core_slope_pct_per_v core_margin_mv core_margin_c0_mv core_margin_c8_mv core_margin_c15_mv
.endc
.end
