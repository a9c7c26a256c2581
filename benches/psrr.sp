psrr: supply rejection of the output currents, trim codes 0, 8 and 15
.include $ROOT/spice/pb_top.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy pb_top
Vsup vsup 0 dc {vdd} ac 1
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 1
Vcpd cpd 0 0
.control
set num_threads=1
set thr = xdut.xthr
set ithrn = xdut.ithr
* a zero step switches the transient op off: gmin and source stepping stay
optran 1 1 1 0 1u 0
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

  * dc output currents, all positive
  op
  set band_at = ( 0 )
.include $ROOT/benches/rails.ctl
  let vdc = v(vsup)
  let i0 = -i(vl_isnk0)
  let i1 = -i(vl_isnk1)
  let i2 = i(vl_isrc0)
  let i3 = i(vl_isrc1)
  let pgdc = v(xdut.pg)
  let idc = vector(4)
  let idc[0] = i0
  let idc[1] = i1
  let idc[2] = i2
  let idc[3] = i3
  let idcmin = vecmin(idc)*1e6
  let idcmax = vecmax(idc)*1e6
  set idcmin$code = "$&idcmin"
  set idcmax$code = "$&idcmax"
  echo "code $code: pg $&pgdc V, outputs $&i0 $&i1 $&i2 $&i3 A"
  set vdcv = "$&vdc"
  set i0v = "$&i0"
  set i1v = "$&i1"
  set i2v = "$&i2"
  set i3v = "$&i3"
  let it = -i(vl_itc)
  set itv = "$&it"
  let itu = it*1e6
  set itv$code = "$&itu"

  * 1 V on the supply; points 1 Hz (0), 1 MHz (6), 10 MHz (7)
  ac dec 1 1 10meg
  let r0 = 20*log10((1/$vdcv)/(mag(i(vl_isnk0))/$i0v))
  let r1 = 20*log10((1/$vdcv)/(mag(i(vl_isnk1))/$i1v))
  let r2 = 20*log10((1/$vdcv)/(mag(i(vl_isrc0))/$i2v))
  let r3 = 20*log10((1/$vdcv)/(mag(i(vl_isrc1))/$i3v))
  let w = vector(4)
  foreach k 0 6 7
    let w[0] = r0[$k]
    let w[1] = r1[$k]
    let w[2] = r2[$k]
    let w[3] = r3[$k]
    let wm = vecmin(w)
    set rej{$code}_$k = "$&wm"
  end
  let rt = 20*log10((1/$vdcv)/(mag(i(vl_itc))/$itv))
  foreach k 0 6 7
    let wt = rt[$k]
    set rejt{$code}_$k = "$&wt"
  end
  let w[0] = r0[0]
  let w[1] = r1[0]
  let w[2] = r2[0]
  let w[3] = r3[0]
  echo "code $code, 1 Hz, isnk0 isnk1 isrc0 isrc1: $&w dB"
end

* code 8 binds the locked rows
let idc_min_ua = $idcmin8
let idc_max_ua = $idcmax8
let idc_c0_min_ua = $idcmin0
let idc_c15_min_ua = $idcmin15
let idc_c15_max_ua = $idcmax15
let rej_dc_db = $rej8_0
let rej_1mhz_db = $rej8_6
let rej_10mhz_db = $rej8_7
let rej_dc_c15_db = $rej15_0
let rej_1mhz_c15_db = $rej15_6
let rej_10mhz_c15_db = $rej15_7
let rej_dc_c0_db = $rej0_0
let rej_1mhz_c0_db = $rej0_6
let rej_10mhz_c0_db = $rej0_7
print idc_min_ua idc_max_ua idc_c0_min_ua idc_c15_min_ua idc_c15_max_ua
print rej_dc_db rej_1mhz_db rej_10mhz_db
print rej_dc_c15_db rej_1mhz_c15_db rej_10mhz_c15_db
print rej_dc_c0_db rej_1mhz_c0_db rej_10mhz_c0_db

* itc apart from the four outputs, code 8
let itc_dc_ua = $itv8
let rej_itc_dc_db = $rejt8_0
let rej_itc_1mhz_db = $rejt8_6
let rej_itc_10mhz_db = $rejt8_7
print itc_dc_ua rej_itc_dc_db rej_itc_1mhz_db rej_itc_10mhz_db
.endc
.end
