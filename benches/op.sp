op: operating point without the transient fallback, pd low and pd high, trim code 8
.include $ROOT/spice/pb_top.spice
.include $ROOT/benches/fixture.spice
xdut vdd 0 trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy pb_top
Vsup vsup 0 dc {vdd}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 1
Vcpd cpd 0 dc 0
.control
set num_threads=1
* a zero step switches the transient op off: gmin and source stepping stay
optran 1 1 1 0 1u 0
save v(xdut.pg) i(vl_isnk0) i(vl_isnk1) i(vl_isrc0) i(vl_isrc1) i(vl_itc) v(rdy)
foreach level 0 1
  alter @vcpd[dc] = $level
  destroy all
  op
  * a failed op leaves its vectors empty, so the figures of that mode stay unprinted
  let npoints = length(i(vl_isrc0))
  if npoints > 0
    let pg = v(xdut.pg)
    let snk = -i(vl_isnk0)*1e6
    let snk1 = -i(vl_isnk1)*1e6
    let src = i(vl_isrc0)*1e6
    let src1 = i(vl_isrc1)*1e6
    let itc = -i(vl_itc)*1e6
    let rdy = v(rdy)
    if $level = 0
      echo "op_pd_low = 1"
      echo "pg_pd_low_v = $&pg"
      echo "isnk0_pd_low_ua = $&snk"
      echo "isnk1_pd_low_ua = $&snk1"
      echo "isrc0_pd_low_ua = $&src"
      echo "isrc1_pd_low_ua = $&src1"
      echo "itc_pd_low_ua = $&itc"
      echo "rdy_pd_low_v = $&rdy"
    else
      echo "op_pd_high = 1"
      echo "pg_pd_high_v = $&pg"
      echo "isnk0_pd_high_ua = $&snk"
      echo "isrc0_pd_high_ua = $&src"
      echo "itc_pd_high_ua = $&itc"
      echo "rdy_pd_high_v = $&rdy"
    end
  else
    echo "op failed at pd level $level without the transient fallback"
  end
end
.endc
.end
