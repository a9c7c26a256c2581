guard_decide: pb_guard switch-over, icopy swept across ithr up and down
xdut vdd 0 icopy ithr kick 0 alive itim pb_guard
.probe i(xdut,3) i(xdut,4)

* supply from rest
Vsup vsup 0 dc {vdd} pwl(0 0 1u {vdd})
Rsup vsup vdd 1

* ithr sink: 0.5 uA into a kit NMOS diode, copied 1:1
Ithr vsup ntd pwl(0 0 1u 0.5u)
XMtd ntd ntd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMto ithr ntd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* icopy sink: rescue at 0.2 x ithr, up to 1.6 x ithr in 1.6 ms, back down in 1.6 ms
Icopy vsup ncd pwl(0 0 1u 0.1u 50u 0.1u 1650u 0.8u 1700u 0.8u 3300u 0.1u 3350u 0.1u)
XMcd ncd ncd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMco icopy ncd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kick held at mid-rail
Vkick kref 0 {vdd/2}
Rkick kref kick 10k

.control
set num_threads=1
save v(vdd) v(xdut.cg) v(xdut.a) v(xdut.h) v(kick) i(xdut:icopy) i(xdut:ithr)
tran 100n 3350u 0 200n uic
let half = 0.5*v(vdd)
let vh = half[length(half)-1]
meas tran cg_rescue find v(xdut.cg) at=45u
meas tran cg_normal find v(xdut.cg) at=1695u
meas tran a_rescue find v(xdut.a) at=45u
meas tran a_normal find v(xdut.a) at=1695u
echo "rescue: cg $&cg_rescue V, node a $&a_rescue V; normal: cg $&cg_normal V, node a $&a_normal V"
let icp = abs(i(xdut:icopy))
let ith = abs(i(xdut:ithr))
let ratio = icp/ith
meas tran t_up when v(xdut.cg)=$&vh fall=1 from=50u to=1650u
meas tran t_down when v(xdut.cg)=$&vh rise=1 from=1700u to=3300u
meas tran r_up find ratio at=t_up
meas tran r_down find ratio at=t_down
meas tran ithr_up find ith at=t_up
echo "switch-over: up at $&t_up s, down at $&t_down s, ithr $&ithr_up A"
let decide_ratio = r_up
print decide_ratio
let decide_ratio = r_down
print decide_ratio
.endc
.end
