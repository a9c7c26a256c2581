itc_temp: itc and vref over -40 to 125 C at code 8, the corner's process, supply and resistors
.include $ROOT/spice/pb_top.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy pb_top
Vsup vsup 0 {vdd}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 1
Vcpd cpd 0 0
.control
set num_threads=1
set thr = xdut.xthr
set ithrn = xdut.ithr
* where gmin and source stepping fail, ngspice falls back to a transient op; it must run past the wake-up
* timer (alive to en, up to 12 us) and itc's settling, or the op rests with en low and itc dumped; at
* 40 us itc was still 0.2% short at ss_cold, -25 C
optran 1 1 1 100n 80u 0

* 27 C first: the reference of the box
option temp=27
op
set band_at = ( 0 )
.include $ROOT/benches/rails.ctl
let i27 = -i(vl_itc)*1e6
let v27 = v(xdut.vref)
set i27v = "$&i27"
set v27v = "$&v27"
set imax = "$&i27"
set imin = "$&i27"
set vmax = "$&v27"
set vmin = "$&v27"
let p27 = v(vdd) - v(xdut.pg)
set pgmarg = "$&p27"
let e27 = v(xdut.en)/v(vdd)
set enmin = "$&e27"

* sweep in 15 C steps; each point is its own operating point
foreach t -40 -25 -10 5 20 35 50 65 80 95 110 125
  option temp=$t
  op
.include $ROOT/benches/rails.ctl
  let it = -i(vl_itc)*1e6
  let vr = v(xdut.vref)
  let pm = v(vdd) - v(xdut.pg)
  let en = v(xdut.en)/v(vdd)
  echo "temp $t C: itc $&it uA, vref $&vr V, vdd - pg $&pm V, en/vdd $&en"
  if it > $imax
    set imax = "$&it"
  end
  if it < $imin
    set imin = "$&it"
  end
  if vr > $vmax
    set vmax = "$&vr"
  end
  if vr < $vmin
    set vmin = "$&vr"
  end
  if pm < $pgmarg
    set pgmarg = "$&pm"
  end
  if en < $enmin
    set enmin = "$&en"
  end
end

* box method over the 165 C span, referred to 27 C
let itc_ua = $i27v
let itc_min_ua = $imin
let itc_max_ua = $imax
let tc_ppm_per_c = 1e6*(itc_max_ua - itc_min_ua)/(itc_ua*165)
let vref_v = $v27v
let vref_min_v = $vmin
let vref_max_v = $vmax
let vref_tc_ppm_per_c = 1e6*(vref_max_v - vref_min_v)/(vref_v*165)
* the state relied on: the core alive (pg well below vdd) and itc released (en high)
let pg_below_vdd_v = $pgmarg
let en_min_of_vdd = $enmin
print itc_ua itc_min_ua itc_max_ua tc_ppm_per_c
print vref_v vref_min_v vref_max_v vref_tc_ppm_per_c
print pg_below_vdd_v en_min_of_vdd
.endc
.end
