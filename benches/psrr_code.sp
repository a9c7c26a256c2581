psrr_code: current rejection of the supply at trim code {trim_code}
.include $ROOT/spice/pb_top.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy pb_top
.param b0={trim_code-2*floor(trim_code/2)} b1={floor(trim_code/2)-2*floor(trim_code/4)}
.param b2={floor(trim_code/4)-2*floor(trim_code/8)} b3={floor(trim_code/8)}
Vsup vsup 0 dc {vdd} ac 1
Vc0 c0 0 {b0}
Vc1 c1 0 {b1}
Vc2 c2 0 {b2}
Vc3 c3 0 {b3}
Vcpd cpd 0 0
.control
set num_threads=1
set thr = xdut.xthr
set ithrn = xdut.ithr
* a zero step switches the transient op off: gmin and source stepping stay
optran 1 1 1 0 1u 0

* dc output currents
op
set band_at = ( 0 )
.include $ROOT/benches/rails.ctl
let code = 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)
let vdc = v(vsup)
let i0 = -i(vl_isnk0)
let i1 = -i(vl_isnk1)
let i2 = i(vl_isrc0)
let i3 = i(vl_isrc1)
set vdcv = "$&vdc"
set i0v = "$&i0"
set i1v = "$&i1"
set i2v = "$&i2"
set i3v = "$&i3"
let idc = vector(4)
let idc[0] = i0
let idc[1] = i1
let idc[2] = i2
let idc[3] = i3
let idc_min_ua = vecmin(idc)*1e6
let idc_max_ua = vecmax(idc)*1e6
echo "code $&code, pg at $&v(xdut.pg) V"
print idc_min_ua idc_max_ua

* worst output at 1 Hz, 1 MHz, 10 MHz
ac dec 1 1 10meg
let r0 = 20*log10((1/$vdcv)/(mag(i(vl_isnk0))/$i0v))
let r1 = 20*log10((1/$vdcv)/(mag(i(vl_isnk1))/$i1v))
let r2 = 20*log10((1/$vdcv)/(mag(i(vl_isrc0))/$i2v))
let r3 = 20*log10((1/$vdcv)/(mag(i(vl_isrc1))/$i3v))
let w = vector(4)
let rej = vector(3)
let k = 0
foreach n 0 6 7
  let w[0] = r0[$n]
  let w[1] = r1[$n]
  let w[2] = r2[$n]
  let w[3] = r3[$n]
  let rej[k] = vecmin(w)
  let k = k + 1
end
let rej_dc_db = rej[0]
let rej_1mhz_db = rej[1]
let rej_10mhz_db = rej[2]
print rej_dc_db rej_1mhz_db rej_10mhz_db
.endc
.end
