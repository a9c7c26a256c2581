detector: supply detector's trip and release on a slow supply triangle down to 1.4 V and back, trim code 8
.include $ROOT/spice/pb_top.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy pb_top
Vsup vsup 0 dc {vdd}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 1
Vcpd cpd 0 0
.control
set num_threads=1
set thr = xdut.xthr
set ithrn = xdut.ithr
optran 1 1 1 100n 40u 0
save v(vdd) v(xdut.ithr) v(xdut.xthr.rt) v(xdut.xthr.r1) v(xdut.xthr.r2) v(xdut.xthr.r3) v(xdut.xthr.r4) v(xdut.xthr.r5) v(xdut.xthr.r6) v(xdut.xthr.r7) v(xdut.xthr.nd) v(vdd) v(xdut.xwake.ok) v(rdy) v(xdut.vref) v(xdut.pg)
op
set band_at = ( 0 )
.include $ROOT/benches/rails.ctl
let vddx = @vsup[dc]
set vddv = "$&vddx"
echo "operating point: pg at $&v(xdut.pg) V, vref at $&v(xdut.vref) V, ok at $&v(xdut.xwake.ok) V"

* about 4 mV/us: the comparator's delay of a few hundred ns moves the figures by 1 or 2 mV
alter @vsup[pwl] = [ 0 $vddv 5u $vddv 125u 1.4 245u $vddv ]
tran 100n 250u 0 100n
set band_at = ( 4.9u 250u )
.include $ROOT/benches/rails.ctl
meas tran t_trip when v(xdut.xwake.ok)=0.7 fall=1
meas tran t_release when v(xdut.xwake.ok)=0.7 rise=1 from=125u
meas tran trip_v find v(vdd) at=t_trip
meas tran release_v find v(vdd) at=t_release
meas tran vref_trip find v(xdut.vref) at=t_trip
echo "vref at the trip: $&vref_trip V"
let hyst_mv = (release_v - trip_v)*1e3
print trip_v release_v hyst_mv
.endc
.end
