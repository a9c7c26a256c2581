let rails_margin_v = 0.2
let nd_min_v = 0.15
let ithr_dio_min_v = 0.15
let ithr_dio_max_v = 0.9
