psrr: current rejection of the supply, 20*log10((dVDD/VDD)/(dI/I)), trim code 8
* .ac with 1 V on the supply source (through its 1 ohm); each output's small-signal current in its
* 0.9 V source over that output's DC current; the worst of the four outputs at 1 Hz (DC), 1 MHz and
* 10 MHz. The DC output currents are printed too: they must be the A point (about 10 uA at tt).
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
set vdcv = "$&vdc"
set i0v = "$&i0"
set i1v = "$&i1"
set i2v = "$&i2"
set i3v = "$&i3"
let idc_min_ua = vecmin(idc)*1e6
let idc_max_ua = vecmax(idc)*1e6
print idc_min_ua idc_max_ua
ac dec 1 1 10meg
* rejection of each output: (1 V / VDD) / (|i_ac| / I_dc)
let r0 = 20*log10((1/$vdcv)/(mag(i(vl_isnk0))/$i0v))
let r1 = 20*log10((1/$vdcv)/(mag(i(vl_isnk1))/$i1v))
let r2 = 20*log10((1/$vdcv)/(mag(i(vl_isrc0))/$i2v))
let r3 = 20*log10((1/$vdcv)/(mag(i(vl_isrc1))/$i3v))
* points: 1 Hz (index 0), 1 MHz (index 6), 10 MHz (index 7)
let w = vector(4)
let w[0] = r0[0]
let w[1] = r1[0]
let w[2] = r2[0]
let w[3] = r3[0]
let rej_dc_db = vecmin(w)
let w[0] = r0[6]
let w[1] = r1[6]
let w[2] = r2[6]
let w[3] = r3[6]
let rej_1mhz_db = vecmin(w)
let w[0] = r0[7]
let w[1] = r1[7]
let w[2] = r2[7]
let w[3] = r3[7]
let rej_10mhz_db = vecmin(w)
let f = real(frequency)
echo "frequencies (Hz): $&f"
print rej_dc_db rej_1mhz_db rej_10mhz_db
.endc
.end
