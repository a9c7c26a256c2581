* after a deck's first run; the deck sets vh and tho, the time after which the hand-overs count
* a rise of en opens a window that closes at the next rise of rdy if it comes within 3 us, else 3 us on;
* a later rise of rdy opens one of its own; 50 ns before and 1 us after each, widened by twice the first
* run's largest step: the second run placed rdy's rise 0.37 us after the first's (brownout, ff_hot), since
* rdy's delay starts on enb's slow tail; the source vbp gets a
* breakpoint every 1.5 ns over each window, so that the deck's second, otherwise identical run takes
* steps of at most 1 ns there (about 0.8 ns)
set ho_after = "$&tho"
let ho_n = length(time)
let ho_ta = time[0,ho_n-2]
let ho_tb = time[1,ho_n-1]
let ho_e = v(xdut.en) gt vh
let ho_r = v(rdy) gt vh
let ho_eup = (ho_e[1,ho_n-1] gt ho_e[0,ho_n-2]) and (ho_tb gt tho)
let ho_rup = (ho_r[1,ho_n-1] gt ho_r[0,ho_n-2]) and (ho_tb gt tho)
let ho_tend = time[ho_n-1]
let ho_dt = vecmax(ho_tb - ho_ta)
set ho_win = ( )
let ho_w1 = 0
let ho_m = 1
while vecmax(ho_eup + ho_rup) > 0
  * from the point before the earliest rise
  let ho_te = vecmin(ho_eup*ho_ta + (1 - ho_eup)*1e9)
  let ho_tr = vecmin(ho_rup*ho_ta + (1 - ho_rup)*1e9)
  let ho_w0 = (ho_te lt ho_tr)*ho_te + (ho_te ge ho_tr)*ho_tr
  let ho_c = ho_w0 + 3u
  let ho_rn = ho_rup and (ho_tb le ho_c)
  if vecmax(ho_rn) > 0
    let ho_c = vecmax(ho_rn*ho_tb)
  end
  if ho_tr le ho_te
    let ho_c = vecmin(ho_rup*ho_tb + (1 - ho_rup)*1e9)
  end
  let ho_w0 = ho_w0 - 50n - 2*ho_dt
  let ho_w0 = (ho_w0 gt ho_w1)*ho_w0 + (ho_w0 le ho_w1)*(ho_w1 + 1.5n)
  let ho_w1 = ho_c + 1u + 2*ho_dt
  let ho_w1 = (ho_w1 lt ho_tend)*ho_w1 + (ho_w1 ge ho_tend)*ho_tend
  * counted as printed, so that the breakpoints below agree
  set ho_s0 = "$&ho_w0"
  set ho_s1 = "$&ho_w1"
  set ho_win = ( $ho_win $ho_s0 $ho_s1 )
  let ho_w0 = $ho_s0
  let ho_w1 = $ho_s1
  let ho_m = ho_m + floor((ho_w1 - ho_w0)/1.5n) + 1
  let ho_eup = ho_eup and (ho_ta gt ho_w1)
  let ho_rup = ho_rup and (ho_ta gt ho_w1)
end
echo "hand-over windows (s): $ho_win"

* breakpoints: time 0, then each window's points; pairs of time and value, all values 0
let ho_j = vector(2*ho_m)
let ho_p = floor(ho_j/2)
let ho_pw = 0*ho_j
let ho_off = 1
let ho_k = 0
foreach ho_t $ho_win
  if ho_k = 0
    let ho_w0 = $ho_t
    let ho_k = 1
  else
    let ho_w1 = $ho_t
    let ho_k = 0
    let ho_cnt = floor((ho_w1 - ho_w0)/1.5n) + 1
    let ho_in = (ho_p ge ho_off) and (ho_p lt ho_off + ho_cnt)
    let ho_pw = ho_pw + ho_in*(ho_w0 + (ho_p - ho_off)*1.5n)
    let ho_off = ho_off + ho_cnt
  end
end
let ho_pw = ((ho_j - 2*ho_p) eq 0)*ho_pw
alter @vbp[pwl] = ho_pw
