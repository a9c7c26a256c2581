.subckt pb_top vdd vss trim0 trim1 trim2 trim3 isnk0 isnk1 isrc0 isrc1
xcore vdd vss trim0 trim1 trim2 trim3 pg icopy pb_core
xthr vdd vss ithr pb_thr
xguard vdd vss icopy ithr pg pb_guard
xcasbias vdd vss pg vcn vcp pb_casbias
xmirrors vdd vss pg vcn vcp isnk0 isnk1 isrc0 isrc1 pb_mirrors

* route estimates between blocks
* pg runs over n-well, so most of its route sees vdd
Cr_pg_vdd pg vdd 10f
Cr_pg_vss pg vss 2f
Cr_icopy icopy vss 5f
Cr_ithr ithr vss 3f
.ends pb_top
