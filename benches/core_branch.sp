core_branch: pb_core alone, pg loop closed, icopy into the guard's diode
xdut vcore 0 0 0 0 vdd pg icopy 0 vcore pb_core

* core supply through its own ammeter; trim code 8 (trim3 at vdd)
Vsup vsup 0 dc {vdd}
Rsup vsup vdd 1
Vm vdd vcore 0

* icopy diode: four pfet_01v8_lvt units, as in pb_guard
Xpd1 dio dio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpd2 dio dio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpd3 dio dio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpd4 dio dio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmi dio icopy 0
* pg load: a pmos capacitor to vdd, about the 20 pF that pg sees in the macro
XCpg vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=20 nf=6 ad=34.8 as=34.8 pd=240.6 ps=240.6

* start-up from rest with a 5 uA kick out of pg at 1 us (the dead state is a solution too)
Ikick pg 0 pwl(0 0 1u 0 1.1u 5u 3u 5u 3.1u 0)

.control
set num_threads=1
save i(vm) i(vmi) v(pg) v(xdut.ng)
tran 20n 60u 0 200n uic
meas tran icore avg i(vm) from=55u to=60u
meas tran icopy_a avg i(vmi) from=55u to=60u
meas tran vpg find v(pg) at=60u
meas tran vng find v(xdut.ng) at=60u
echo "pg at $&vpg V, ng at $&vng V, core supply $&icore A"
* Mcp is a quarter copy of M1 on ng: the branch current from outside the block
let ibranch_ua = 4e6*icopy_a
let isupply_ua = 1e6*icore
print ibranch_ua isupply_ua
.endc
.end
