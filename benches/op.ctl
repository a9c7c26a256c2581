* the deck sets level (0: pd low, 1: pd high)
alter @vcpd[dc] = level
op
set thr = xdut.xthr
set ithrn = xdut.ithr
* power-down cuts the threshold branch, so its band is read with pd low only
if $&level = 0
  set band_at = ( 0 )
else
  set band_at = ( -1 )
end
.include $ROOT/benches/rails.ctl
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
  if $&level = 0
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
  echo "op failed at pd level $&level without the transient fallback"
end
