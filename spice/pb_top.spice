* pb_top: the pucker-bias macro. Joins the five leaf blocks and holds no device of its own.
* The guard's corrective drain (kick) is joined to the core's PMOS gate line pg, the net that the
* loop-break driver holds (xdut.pg in a bench). A deck gets the leaf blocks from the sign-off
* command (or includes spice/pb_*.spice itself) before this file.
*
* Pins: vdd vss trim0..trim3 (static CMOS levels, code 8 = 1000 is the untrimmed centre)
*       isnk0 isnk1 (10 uA into the pin), isrc0 isrc1 (10 uA out of the pin)
.subckt pb_top vdd vss trim0 trim1 trim2 trim3 isnk0 isnk1 isrc0 isrc1
xcore vdd vss trim0 trim1 trim2 trim3 pg icopy pb_core
xthr vdd vss ithr pb_thr
xguard vdd vss icopy ithr pg pb_guard
xcasbias vdd vss pg vcn vcp pb_casbias
xmirrors vdd vss pg vcn vcp isnk0 isnk1 isrc0 isrc1 pb_mirrors
.ends pb_top
