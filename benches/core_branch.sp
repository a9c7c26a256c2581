core_branch: pb_core alone, pg loop closed, icopy into the guard's diode
xdut vcore 0 0 0 0 vdd pg icopy pb_core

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

* pg held near the intended point for the initial solution only (the dead state is a solution too)
.ic v(pg)={0.55*vdd}

.control
set num_threads=1
save i(vm) i(vmi) v(pg) v(xdut.ng)
tran 10n 20u
meas tran icore avg i(vm) from=18u to=20u
meas tran icopy_a avg i(vmi) from=18u to=20u
meas tran vpg find v(pg) at=20u
meas tran vng find v(xdut.ng) at=20u
echo "pg at $&vpg V, ng at $&vng V, icopy $&icopy_a A"
let ibranch_ua = 0.5e6*icore
print ibranch_ua
.endc
.end
