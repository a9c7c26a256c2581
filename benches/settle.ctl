* the deck sets rr0..rr4 (reference currents) and tev (event time)
let a0 = -i(vl_isnk0)
let a1 = -i(vl_isnk1)
let a2 = i(vl_isrc0)
let a3 = i(vl_isrc1)
let a4 = -i(vl_itc)
let e0 = abs(a0/rr0 - 1)
let e1 = abs(a1/rr1 - 1)
let e2 = abs(a2/rr2 - 1)
let e3 = abs(a3/rr3 - 1)
let e4 = abs(a4/rr4 - 1)
let bad = ((e0 gt 0.02) or (e1 gt 0.02) or (e2 gt 0.02) or (e3 gt 0.02) or (e4 gt 0.02)) and (time gt tev)
let tlast = vecmax(bad * time)
let n = length(time)
let ends = vecmax(e0[n-1] ge 0.02) + vecmax(e1[n-1] ge 0.02) + vecmax(e2[n-1] ge 0.02) + vecmax(e3[n-1] ge 0.02) + vecmax(e4[n-1] ge 0.02)
let iend = vector(5)
let iend[0] = a0[n-1]*1e6
let iend[1] = a1[n-1]*1e6
let iend[2] = a2[n-1]*1e6
let iend[3] = a3[n-1]*1e6
let iend[4] = a4[n-1]*1e6
let iend4 = vector(4)
let iend4[0] = iend[0]
let iend4[1] = iend[1]
let iend4[2] = iend[2]
let iend4[3] = iend[3]
* iout_min_ua and iout_max_ua are the four main outputs' figures; itc has rows of its own
let iout_min_ua = vecmin(iend4)
let iout_max_ua = vecmax(iend4)
let iref_ua = vector(5)
let iref_ua[0] = rr0*1e6
let iref_ua[1] = rr1*1e6
let iref_ua[2] = rr2*1e6
let iref_ua[3] = rr3*1e6
let iref_ua[4] = rr4*1e6
echo "outputs at the end, isnk0 isnk1 isrc0 isrc1 itc (uA): $&iend"
echo "references, isnk0 isnk1 isrc0 isrc1 itc (uA): $&iref_ua"
print iout_min_ua iout_max_ua
if ends > 0
  echo "no settle figure: an output ends the run more than 2% from its reference"
else
  let settle_us = 0
  if tlast > tev
    let settle_us = (tlast - tev)*1e6
  end
  print settle_us
end
