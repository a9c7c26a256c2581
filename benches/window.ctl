* after settle.ctl; the deck sets vh, and tw0 and tw1, an event and the end of the window that follows it
unlet settle_window_us
unlet rdy_window_us
let win = (time gt tw0) and (time lt tw1)
let wbad = ((e0 gt 0.02) or (e1 gt 0.02) or (e2 gt 0.02) or (e3 gt 0.02) or (e4 gt 0.02)) and win
let wlast = vecmax(wbad*time)
let wtail = (time gt tw1 - 1e-6) and win
if vecmax(wtail*wbad) > 0
  echo "no settle figure after the event at $&tw0 s: an output is more than 2% from its reference at the window's end"
else
  let settle_window_us = 0
  if wlast > tw0
    let settle_window_us = (wlast - tw0)*1e6
  end
end

* the first time rdy is high in the window
let rup = (v(rdy) gt vh) and win
if vecmax(rup) > 0
  let rdy_window_us = (vecmin(rup*time + (1 - rup)) - tw0)*1e6
else
  echo "no rdy figure after the event at $&tw0 s: rdy stays low"
end
