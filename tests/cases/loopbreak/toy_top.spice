* Toy top cell for the loop-break driver's end-to-end test (test input): the ports of pb_top, pg an
* internal net as in the macro, the leaf from the netlist that the deck includes first.
.subckt pb_top vdd vss trim0 trim1 trim2 trim3 isnk0 isnk1 isrc0 isrc1
xcore vdd vss trim0 trim1 trim2 trim3 pg isrc0 toy_core
.ends pb_top
