* toy top cell for the loop-break driver's end-to-end test (test input)
* the pins of pb_top, pg an internal net as in the macro, the leaf from the netlist that the deck
* includes first; rdy held low and itc sinking 10 uA as a macro's pins would
.subckt pb_top vdd vss trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy
xcore vdd vss trim0 trim1 trim2 trim3 pg isrc0 toy_core
Rrdy rdy vss 1meg
Iitc itc vss 10u
Rpd pd vss 1meg
.ends pb_top
