* Toy leaf for the loop-break driver's end-to-end test (test input, not a circuit of the macro).
* Behavioural sources with known answers, the code read from the trim pins as levels of 1.8 V:
*   pg sinks I(V) = 10 uA/V * (V(pg) - V0), V0 = (0.70 V + 20 mV * code) * V(vdd) / 1.8 V:
*     one stable crossing, at 0.70 V (code 0), 0.86 V (code 8), 1.00 V (code 15). V(vdd) is 1.8 V
*     less 1 ohm times about 10 uA, so V0 sits about 5 uV low. In the start-up transient pg starts
*     at 0 V and follows the supply ramp.
*   isrc0 sources 12.5 uA/V * V(pg): 8.75 uA at code 0, 10.75 uA at code 8, 12.5 uA at code 15.
.subckt toy_core vdd vss trim0 trim1 trim2 trim3 pg isrc0
Bload pg vss I = 10u*(v(pg,vss) - (0.70 + 0.02*(v(trim0,vss) + 2*v(trim1,vss) + 4*v(trim2,vss) + 8*v(trim3,vss))/1.8)*v(vdd,vss)/1.8)
Cpg pg vss 1p
Bout vdd isrc0 I = 12.5u*v(pg,vss)
.ends toy_core
