* after ready.ctl: the timer from alive's last rise to en's, and the paths' own settling after alive
meas tran t_alive when v(xdut.alive)=$&vh rise=LAST
let timer_us = (t_en - t_alive)*1e6
print timer_us
* the paths' own settling after alive: last time any path lies outside 2% of its reference, up to
* 50 ns before en rises (the hand-over from dump to pin moves the cascodes' drains)
let pbad = ((f0 gt 0.02) or (f1 gt 0.02) or (f2 gt 0.02) or (f3 gt 0.02)) and (time gt t_alive) and (time lt t_pre)
let plast = vecmax(pbad*time)
let settle_alive_us = 0
if plast > t_alive
  let settle_alive_us = (plast - t_alive)*1e6
end
print settle_alive_us
let timer_margin_us = timer_us - settle_alive_us - 1
print timer_margin_us
