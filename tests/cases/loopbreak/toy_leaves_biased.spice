* toy leaf whose operating point at 0 V supply is not rest (test input)
* pg is fed 1 uA into 1 Mohm from a source that needs no supply: an operating point at t = 0 puts pg at
* 1 V, a run from rest starts it at 0 V with a 1 us time constant
.subckt toy_core vdd vss trim0 trim1 trim2 trim3 pg isrc0
Ipg vss pg 1u
Rpg pg vss 1meg
Cpg pg vss 1p
Rout vdd isrc0 1meg
.ends toy_core
