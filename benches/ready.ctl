* after settle.ctl and the deck's second run (handover.ctl); the deck also sets vh (half the settled
* supply) and trdy, where the rdy window opens
* en, alive and rdy cross vh; the output paths are read at their cascodes, dumped or not
let p0 = abs(@m.xdut.xmirrors.xnc0.msky130_fd_pr__nfet_01v8_lvt[id])
let p1 = abs(@m.xdut.xmirrors.xnc1.msky130_fd_pr__nfet_01v8_lvt[id])
let p2 = abs(@m.xdut.xmirrors.xpc0.msky130_fd_pr__pfet_01v8_lvt[id])
let p3 = abs(@m.xdut.xmirrors.xpc1.msky130_fd_pr__pfet_01v8_lvt[id])
let f0 = abs(p0/rr0 - 1)
let f1 = abs(p1/rr1 - 1)
let f2 = abs(p2/rr2 - 1)
let f3 = abs(p3/rr3 - 1)

* overshoot: any output above its reference after tho, read only where each hand-over of the run (from
* en's rise to rdy's) lies in a window of handover.ctl, taken at steps of at most 1 ns
let tho = $ho_after
let ho_n = length(time)
let ho_ta = time[0,ho_n-2]
let ho_tb = time[1,ho_n-1]
let ho_dt = ho_tb - ho_ta
let ho_e = v(xdut.en) gt vh
let ho_r = v(rdy) gt vh
let ho_out = ((ho_e[1,ho_n-1] gt ho_e[0,ho_n-2]) or (ho_r[1,ho_n-1] gt ho_r[0,ho_n-2])) and (ho_tb gt tho)
let ho_in = 0*time
let ho_step = 0
let ho_nw = 0
let ho_k = 0
foreach ho_t $ho_win
  if ho_k = 0
    let ho_w0 = $ho_t
    let ho_k = 1
  else
    let ho_w1 = $ho_t
    let ho_k = 0
    let ho_nw = ho_nw + 1
    let ho_iw = (ho_ta ge ho_w0) and (ho_tb le ho_w1)
    let ho_sw = vecmax(ho_iw*ho_dt)
    let ho_step = (ho_sw gt ho_step)*ho_sw + (ho_sw le ho_step)*ho_step
    let ho_out = ho_out and (ho_iw lt 1)
    let ho_in = ho_in or ((time ge ho_w0) and (time le ho_w1))
  end
end
let ho_step_ns = ho_step*1e9
echo "hand-over windows (s): $ho_win; largest step inside them $&ho_step_ns ns"
if ho_nw = 0
  echo "no overshoot figure: en does not rise after $&tho s"
else
  if ho_step > 1n
    echo "no overshoot figure: a step inside a hand-over window is longer than 1 ns"
  else
    if vecmax(ho_out) > 0
      let ho_miss = vecmin(ho_out*ho_tb + (1 - ho_out)*1e9)
      echo "no overshoot figure: en or rdy rises at $&ho_miss s, outside the hand-over windows"
    else
      let after = time gt tho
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
      * charge onto each pin above its reference inside the windows (fC)
      let q0 = integ(ho_in*(a0 gt rr0)*(a0 - rr0))
      let q1 = integ(ho_in*(a1 gt rr1)*(a1 - rr1))
      let q2 = integ(ho_in*(a2 gt rr2)*(a2 - rr2))
      let q3 = integ(ho_in*(a3 gt rr3)*(a3 - rr3))
      let q4 = integ(ho_in*(a4 gt rr4)*(a4 - rr4))
      let q_isnk0_fc = q0[ho_n-1]*1e15
      let q_isnk1_fc = q1[ho_n-1]*1e15
      let q_isrc0_fc = q2[ho_n-1]*1e15
      let q_isrc1_fc = q3[ho_n-1]*1e15
      let q_itc_fc = q4[ho_n-1]*1e15
      let qv = vector(5)
      let qv[0] = q_isnk0_fc
      let qv[1] = q_isnk1_fc
      let qv[2] = q_isrc0_fc
      let qv[3] = q_isrc1_fc
      let qv[4] = q_itc_fc
      let overshoot_fc = vecmax(qv)
      print overshoot_pct overshoot_fc
      print q_isnk0_fc q_isnk1_fc q_isrc0_fc q_isrc1_fc q_itc_fc
    end
  end
end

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
