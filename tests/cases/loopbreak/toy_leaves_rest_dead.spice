* toy leaf whose start-up rests in its dead state at code 15 (test input)
* as toy_leaves_dead.spice, but pg couples to vdd through 100 pF: the 1 us supply ramp lifts pg past
* 1.5005 V, where code 15's load carries only 1 pA, so pg rests there; codes 0 and 8 return to V0
.subckt toy_core vdd vss trim0 trim1 trim2 trim3 pg isrc0
Bload pg vss I = (v(pg,vss) < 1.5005 || v(trim0,vss) < 0.9) ? 10u*(v(pg,vss) - (0.70 + 0.02*(v(trim0,vss) + 2*v(trim1,vss) + 4*v(trim2,vss) + 8*v(trim3,vss))/1.8)*v(vdd,vss)/1.8) : 1e-12
Cpg pg vdd 100p
Bout vdd isrc0 I = 12.5u*v(pg,vss)
.ends toy_core
