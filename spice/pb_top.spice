.subckt pb_top vdd vss trim0 trim1 trim2 trim3 pd isnk0 isnk1 isrc0 isrc1 itc rdy
xcore vdd vss trim0 trim1 trim2 trim3 pg icopy pdi pdib pb_core
xthr vdd vss ithr pdi pb_thr
xguard vdd vss icopy ithr pg pdi alive itim pb_guard
xcasbias vdd vss pg vcn vcp pdi pdib pb_casbias
xmirrors vdd vss pg vcn vcp isnk0 isnk1 isrc0 isrc1 en enb pb_mirrors
xztc vdd vss trim0 trim1 trim2 trim3 pg itc en enb vcn vcp vref idet pb_ztc
xwake vdd vss pd alive itim vref idet pdi pdib en enb rdy pb_wake

* route estimates between blocks
* pg runs over n-well, so most of its route sees vdd
Cr_pg_vdd pg vdd 10f
Cr_pg_vss pg vss 2f
Cr_icopy icopy vss 5f
Cr_ithr ithr vss 3f
* mode lines: pdi, pdib to blocks 1 to 4; en, enb to blocks 5 and 6
Cr_pdi pdi vss 10f
Cr_pdib pdib vss 10f
Cr_en en vss 10f
Cr_enb enb vss 10f
Cr_alive alive vss 3f
Cr_itim itim vss 3f
Cr_vref vref vss 3f
.ends pb_top
