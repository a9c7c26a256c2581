let rails_margin_v = 0.5
let nd_min_v = 0.15
let nd_max_v = 0.8
let ithr_dio_min_v = 0.15
let ithr_dio_max_v = 0.9
* after each op and tran of a deck that holds pb_thr, before any figure; the deck sets thr (pb_thr's
* instance), ithrn (its ithr node) and band_at (where the threshold branch is on and settled: times of
* a tran, 0 for an op, -1 for none)
* res_xhigh_po has a false root (no body resistance near 550 V across a unit) that ngspice can land on
* when many nodes move in one step; a run found there ends here with no figure
* a node or an instant that can't be read counts as a trip
let rails_trip = 0
let rails_want = 0
let rails_read = 0
unlet rails_n
let rails_n = length(v(vdd))
set rails_nodes = ( {$thr}.rt {$thr}.r1 {$thr}.r2 {$thr}.r3 {$thr}.r4 {$thr}.r5 {$thr}.r6 {$thr}.r7 {$thr}.nd $ithrn )
foreach rails_node $rails_nodes
  let rails_want = rails_want + 1
  unlet rails_x rails_hi rails_lo rails_ex
  let rails_x = v($rails_node)
  let rails_hi = rails_x - v(vdd) - rails_margin_v
  let rails_lo = -rails_margin_v - rails_x
  let rails_ex = (rails_hi gt rails_lo)*rails_hi + (rails_hi le rails_lo)*rails_lo
  let rails_read = rails_read + (length(rails_ex) = rails_n)
  if vecmax(rails_ex) > 0
    let rails_trip = 1
    if rails_n > 1
      * the first point outside, and the farthest
      let rails_bad = rails_ex gt 0
      let rails_t = vecmin(rails_bad*time + (1 - rails_bad)*1e9)
      let rails_k = floor(mean(time lt rails_t)*rails_n + 0.5)
      let rails_v = rails_x[rails_k]
      let rails_w = rails_ex ge vecmax(rails_ex)
      let rails_tw = vecmin(rails_w*time + (1 - rails_w)*1e9)
      let rails_kw = floor(mean(time lt rails_tw)*rails_n + 0.5)
      let rails_vw = rails_x[rails_kw]
      let rails_s = v(vdd)[rails_k]
      echo "rails: $rails_node leaves the rails at $&rails_t s at $&rails_v V (vdd $&rails_s V), farthest $&rails_vw V at $&rails_tw s"
    else
      let rails_s = v(vdd)
      echo "rails: $rails_node at $&rails_x V at the operating point (vdd $&rails_s V)"
    end
  end
end

* the band: nd and the guard's ithr diode where the branch is on and settled
foreach rails_at $band_at
  let rails_t = $rails_at
  if rails_t >= 0
    let rails_want = rails_want + 1
    unlet rails_nd rails_dio rails_out
    if rails_n > 1
      let rails_k = floor(mean(time le rails_t)*rails_n + 0.5) - 1
      let rails_nd = v({$thr}.nd)[rails_k]
      let rails_dio = v(vdd)[rails_k] - v($ithrn)[rails_k]
      let rails_tk = time[rails_k]
      echo "rails: at $&rails_tk s nd at $&rails_nd V, ithr diode at $&rails_dio V"
    else
      let rails_nd = v({$thr}.nd)
      let rails_dio = v(vdd) - v($ithrn)
      echo "rails: at the operating point nd at $&rails_nd V, ithr diode at $&rails_dio V"
    end
    let rails_out = (rails_nd lt nd_min_v) or (rails_nd gt nd_max_v) or (rails_dio lt ithr_dio_min_v) or (rails_dio gt ithr_dio_max_v)
    let rails_read = rails_read + (length(rails_out) = 1)
    if rails_out > 0
      let rails_trip = 1
      echo "rails: nd or the ithr diode outside its band ($&nd_min_v to $&nd_max_v V, $&ithr_dio_min_v to $&ithr_dio_max_v V)"
    end
  end
end

if rails_read < rails_want
  let rails_trip = 1
  echo "rails: $&rails_read of $&rails_want nodes and instants could be read"
end
if rails_trip > 0
  echo "rails: no figure from this run"
  quit 1
end
echo "rails: pb_thr's nodes and ithr within $&rails_margin_v V of the rails at $&rails_n points"
