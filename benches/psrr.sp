psrr: current rejection of the supply, 20*log10((dVDD/VDD)/(dI/I)), trim codes 8 and 15
* .ac with 1 V on the supply source (through its 1 ohm); each output's small-signal current in its
* 0.9 V source over that output's DC current; the worst of the four outputs at 1 Hz (DC), 1 MHz and
* 10 MHz. Code 8 (1000) gives the locked rows' figures (rej_dc_db, rej_1mhz_db, rej_10mhz_db); code
* 15 (1111), the code that closes all four trim switches, whose on-resistance follows the supply,
* gives rej_dc_c15_db, rej_1mhz_c15_db, rej_10mhz_c15_db. The DC output currents are printed too:
* they must be the A point (about 10 uA at tt, code 8).
.include $ROOT/spice/pb_top.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 trim0 trim1 trim2 trim3 isnk0 isnk1 isrc0 isrc1 pb_top
Vsup vsup 0 dc {vdd} ac 1
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 1
.control
set num_threads=1
foreach code 8 15
  if $code = 15
    alter @vc0[dc] = 1
    alter @vc1[dc] = 1
    alter @vc2[dc] = 1
  end
  op
  let vdc = v(vsup)
  let i0 = -i(vl_isnk0)
  let i1 = -i(vl_isnk1)
  let i2 = i(vl_isrc0)
  let i3 = i(vl_isrc1)
  let idc = vector(4)
  let idc[0] = i0
  let idc[1] = i1
  let idc[2] = i2
  let idc[3] = i3
  let idcmin = vecmin(idc)*1e6
  let idcmax = vecmax(idc)*1e6
  set idcminv$code = "$&idcmin"
  set idcmaxv$code = "$&idcmax"
  set vdcv = "$&vdc"
  set i0v = "$&i0"
  set i1v = "$&i1"
  set i2v = "$&i2"
  set i3v = "$&i3"
  ac dec 1 1 10meg
  * rejection of each output: (1 V / VDD) / (|i_ac| / I_dc); points 1 Hz (0), 1 MHz (6), 10 MHz (7)
  let r0 = 20*log10((1/$vdcv)/(mag(i(vl_isnk0))/$i0v))
  let r1 = 20*log10((1/$vdcv)/(mag(i(vl_isnk1))/$i1v))
  let r2 = 20*log10((1/$vdcv)/(mag(i(vl_isrc0))/$i2v))
  let r3 = 20*log10((1/$vdcv)/(mag(i(vl_isrc1))/$i3v))
  let f = real(frequency)
  echo "code $code, frequencies (Hz): $&f"
  let w = vector(4)
  foreach k 0 6 7
    let w[0] = r0[$k]
    let w[1] = r1[$k]
    let w[2] = r2[$k]
    let w[3] = r3[$k]
    let wm = vecmin(w)
    set rej{$code}_$k = "$&wm"
  end
end
let idc_min_ua = $idcminv8
let idc_max_ua = $idcmaxv8
let idc_c15_min_ua = $idcminv15
let rej_dc_db = $rej8_0
let rej_1mhz_db = $rej8_6
let rej_10mhz_db = $rej8_7
let rej_dc_c15_db = $rej15_0
let rej_1mhz_c15_db = $rej15_6
let rej_10mhz_c15_db = $rej15_7
print idc_min_ua idc_max_ua idc_c15_min_ua
print rej_dc_db rej_1mhz_db rej_10mhz_db
print rej_dc_c15_db rej_1mhz_c15_db rej_10mhz_c15_db
.endc
.end
