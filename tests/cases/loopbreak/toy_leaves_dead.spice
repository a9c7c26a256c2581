* Toy leaf with a dead state for the loop-break driver's end-to-end test (test input).
* As toy_leaves.spice, but at odd codes (trim0 high: code 15 of 0, 8, 15) the load carries only 1 pA
* from 1.501 V on pg: an undecided span below the 10 pA floor, like a core without its guard resting
* with pg near vdd. Codes 0 and 8 alone would pass; the run must still print no figure.
.subckt toy_core vdd vss trim0 trim1 trim2 trim3 pg isrc0
Bload pg vss I = (v(pg,vss) < 1.5005 || v(trim0,vss) < 0.9) ? 10u*(v(pg,vss) - (0.70 + 0.02*(v(trim0,vss) + 2*v(trim1,vss) + 4*v(trim2,vss) + 8*v(trim3,vss))/1.8)*v(vdd,vss)/1.8) : 1e-12
Cpg pg vss 1p
Bout vdd isrc0 I = 12.5u*v(pg,vss)
.ends toy_core
