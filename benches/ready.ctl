* after settle.ctl; the deck also sets vh (half the settled supply) and trdy, where the rdy window opens
* en, alive and rdy cross vh; the output paths are read at their cascodes, dumped or not
let p0 = abs(@m.xdut.xmirrors.xnc0.msky130_fd_pr__nfet_01v8_lvt[id])
let p1 = abs(@m.xdut.xmirrors.xnc1.msky130_fd_pr__nfet_01v8_lvt[id])
let p2 = abs(@m.xdut.xmirrors.xpc0.msky130_fd_pr__pfet_01v8_lvt[id])
let p3 = abs(@m.xdut.xmirrors.xpc1.msky130_fd_pr__pfet_01v8_lvt[id])
let f0 = abs(p0/rr0 - 1)
let f1 = abs(p1/rr1 - 1)
let f2 = abs(p2/rr2 - 1)
let f3 = abs(p3/rr3 - 1)

* overshoot: any output above its reference after the event
let after = time gt tev
let o0 = vecmax(after*(a0/rr0 - 1))
let o1 = vecmax(after*(a1/rr1 - 1))
let o2 = vecmax(after*(a2/rr2 - 1))
let o3 = vecmax(after*(a3/rr3 - 1))
let o4 = vecmax(after*(a4/rr4 - 1))
let ov = vector(6)
let ov[0] = o0
let ov[1] = o1
let ov[2] = o2
let ov[3] = o3
let ov[4] = o4
let ov[5] = 0
let overshoot_pct = 100*vecmax(ov)
echo "overshoot, isnk0 isnk1 isrc0 isrc1 itc: $&ov"
print overshoot_pct

* worst output error while rdy is high
let w01 = (e0 gt e1)*e0 + (e0 le e1)*e1
let w23 = (e2 gt e3)*e2 + (e2 le e3)*e3
let w03 = (w01 gt w23)*w01 + (w01 le w23)*w23
let eworst = (w03 gt e4)*w03 + (w03 le e4)*e4
let rhi = (v(rdy) gt vh) and (time gt trdy)
if vecmax(rhi) > 0
  let rdy_err_pct = 100*vecmax(rhi*eworst)
  print rdy_err_pct
else
  echo "no rdy_err figure: rdy never high"
end

* the core's own error when en rises (its last rise), read 50 ns before, while the dumps still carry it
meas tran t_en when v(xdut.en)=$&vh rise=LAST
meas tran t_alive when v(xdut.alive)=$&vh rise=LAST
let t_pre = t_en - 50n
meas tran f0en find f0 at=$&t_pre
meas tran f1en find f1 at=$&t_pre
meas tran f2en find f2 at=$&t_pre
meas tran f3en find f3 at=$&t_pre
let fen = vector(4)
let fen[0] = f0en
let fen[1] = f1en
let fen[2] = f2en
let fen[3] = f3en
let core_en_err_pct = 100*vecmax(fen)
print core_en_err_pct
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
