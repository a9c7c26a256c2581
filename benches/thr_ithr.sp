thr_ithr: pb_thr alone into the guard's ithr diode
xdut vdd 0 ithr 0 pb_thr

* ithr diode: the four pfet_01v8_lvt units of pb_guard
Xpd1 dio dio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpd2 dio dio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpd3 dio dio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpd4 dio dio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm dio ithr 0

* supply through 1 ohm, 1 us ramp
Vsup vsup 0 dc {vdd} pwl(0 0 1u {vdd})
Rsup vsup vdd 1

.control
set num_threads=1
set thr = xdut
set ithrn = ithr
save i(vm) i(vsup) v(vdd) v(ithr) v(xdut.rt) v(xdut.r1) v(xdut.r2) v(xdut.r3) v(xdut.r4) v(xdut.r5) v(xdut.r6) v(xdut.r7) v(xdut.nd)
* transient from rest: res_xhigh_po can give a false operating point
tran 10n 20u 0 100n
set band_at = ( 20u )
.include $ROOT/benches/rails.ctl
meas tran ithr_a avg i(vm) from=18u to=20u
meas tran ithr_10u find i(vm) at=10u
meas tran isup_a avg i(vsup) from=18u to=20u
meas tran vnd find v(xdut.nd) at=20u
meas tran vithr find v(ithr) at=20u
let ibranch = -isup_a - ithr_a
echo "nd at $&vnd V, ithr pin at $&vithr V, ithr at 10 us $&ithr_10u A, resistor branch $&ibranch A"
let ithr_ua = 1e6*ithr_a
print ithr_ua
.endc
.end
