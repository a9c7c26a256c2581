drc off
load pb_guard -silent
snap internal
box values 0 0 0 0

# drawing helpers

proc um {v} { return "[format %.3f $v]um" }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer x1 x2 y {w 0.4}} {
    set h [expr {$w / 2.0}]
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# a via with the kit's cut size and pads that meet every enclosure rule in both directions
proc via {n x y} {
    switch $n {
        1 { set c 0.13; set lo metal1; set hi metal2; set pl 0.18; set ph 0.18 }
        2 { set c 0.14; set lo metal2; set hi metal3; set pl 0.19; set ph 0.19 }
        3 { set c 0.16; set lo metal3; set hi metal4; set pl 0.21; set ph 0.21 }
    }
    rect $lo [expr {$x - $pl}] [expr {$y - $pl}] [expr {$x + $pl}] [expr {$y + $pl}]
    rect $hi [expr {$x - $ph}] [expr {$y - $ph}] [expr {$x + $ph}] [expr {$y + $ph}]
    rect via$n [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

# tap strip along x or y: diffusion, contacts, local interconnect, and unless told mcon and metal1
proc tap {kind dir a1 a2 c {metal 1}} {
    if {$kind == "n"} { set d nsubdiff; set k nsubdiffcont } else { set d psubdiff; set k psubdiffcont }
    set layers [list $d 0 0.205 $k 0.12 0.085 locali 0.04 0.165]
    if {$metal} { lappend layers mcon 0.2 0.085 metal1 0.14 0.165 }
    foreach {layer along across} $layers {
        if {$dir == "x"} {
            rect $layer [expr {$a1 + $along}] [expr {$c - $across}] [expr {$a2 - $along}] [expr {$c + $across}]
        } else {
            rect $layer [expr {$c - $across}] [expr {$a1 + $along}] [expr {$c + $across}] [expr {$a2 - $along}]
        }
    }
}

# place a kit MOSFET with its gate centre at (x, y); flip puts the drain on the right
array set gate_type {
    sky130_fd_pr__pfet_01v8_lvt pmoslvt sky130_fd_pr__pfet_01v8 pmos
    sky130_fd_pr__nfet_01v8 nmos sky130_fd_pr__nfet_01v8_lvt nmoslvt
}
array set offset {}

proc mos {inst dev x y flip args} {
    global gate_type offset dev_x dev_y dev_w dev_l dev_p dev_flip
    box values 0 0 0 0
    magic::gencell sky130::$dev $inst {*}$args
    set cell [instance list celldef $inst]
    if {![info exists offset($cell)]} {
        load $cell
        select top cell
        set cb [box values]
        box values -1000000 -1000000 1000000 1000000
        select area $gate_type($dev)
        set gb [select bbox]
        load pb_guard
        set offset($cell) [list [expr {([lindex $gb 0] + [lindex $gb 2]) / 2.0 - [lindex $cb 0]}] \
                                [expr {([lindex $gb 1] + [lindex $gb 3]) / 2.0 - [lindex $cb 1]}]]
    }
    set ox [expr {[lindex $offset($cell) 0] / 200.0}]
    set oy [expr {[lindex $offset($cell) 1] / 200.0}]
    select cell $inst
    move to [um [expr {$x - $ox}] ] [um [expr {$y - $oy}]]
    if {$flip} { sideways }
    select clear
    array set p $args
    set dev_x($inst) $x
    set dev_y($inst) $y
    set dev_w($inst) $p(w)
    set dev_l($inst) $p(l)
    set dev_flip($inst) $flip
    set dev_p($inst) [expr {[string match *pfet* $dev] ? 0.32 : 0.275}]
}

# x of a terminal's contact strip: d, s (one finger)
proc tx {inst term} {
    global dev_x dev_l dev_flip
    set e [expr {$dev_l($inst) / 2.0 + 0.145}]
    set left [expr {($term == "d") != $dev_flip($inst)}]
    return [expr {$left ? $dev_x($inst) - $e : $dev_x($inst) + $e}]
}

# y of the gate contact bar (bottom or top)
proc gy {inst side} {
    global dev_y dev_w dev_p
    set e [expr {$dev_w($inst) / 2.0 + $dev_p($inst)}]
    return [expr {$side == "bot" ? $dev_y($inst) - $e : $dev_y($inst) + $e}]
}

# metal1 from a contact strip's end to y
proc stub {inst term y} {
    global dev_y dev_w
    set x [tx $inst $term]
    set top [expr {$dev_y($inst) + $dev_w($inst) / 2.0}]
    set bot [expr {$dev_y($inst) - $dev_w($inst) / 2.0}]
    if {$y > $dev_y($inst)} { vwire metal1 $x $top $y 0.23 } else { vwire metal1 $x $y $bot 0.23 }
}

# metal1 from the gate bar at x to y
proc gstub {inst side x y} {
    vwire metal1 $x [gy $inst $side] $y 0.23
}

# drain strip joined to the gate bar: a diode
proc diode {inst side} {
    global dev_x dev_y dev_w dev_l
    set x [tx $inst d]
    set g [gy $inst $side]
    set inner [expr {$x < $dev_x($inst) ? $dev_x($inst) - $dev_l($inst) / 2.0 + 0.02 : $dev_x($inst) + $dev_l($inst) / 2.0 - 0.02}]
    if {$side == "bot"} {
        rect metal1 [expr {$x - 0.115}] [expr {$g - 0.115}] $inner [expr {$dev_y($inst) - $dev_w($inst) / 2.0}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {$dev_y($inst) + $dev_w($inst) / 2.0}] $inner [expr {$g + 0.115}]
    }
}

proc pin {name layer x y {n 0}} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    if {$n > 0} { port make $n }
}

# PMOS copy rows: units pfet_01v8_lvt w=2 l=4, a dummy at each end. Row A (icopy) has its gate bar
# on top, row B (ithr) at the bottom; both drain into one channel between them, where each unit's
# letter picks its track: c sgc, s sgt, r vb, h h; d and t are the diodes, dum the dummies; m is the
# timer's unit (itim), next to the dummy at the right end.

# coordinates in um, x = 0 on the axis of the follower pair and the MIM pair
set pitch 5.4
set row_a {dum d c c d d c c d dum}
set row_b {dum t s r t s h t r s t m dum}
set edge 40.0

set y_a 0.0
set y_t1 [expr {$y_a + 2.2}]
set y_sgc [expr {$y_a - 1.7}]
set y_sgt [expr {$y_a - 2.5}]
set y_t2 [expr {$y_a - 3.3}]
set y_vb [expr {$y_a - 4.1}]
set y_h [expr {$y_a - 4.9}]
set y_b [expr {$y_a - 6.6}]
set y_itm [expr {$y_a - 5.5}]
set y_t3 [expr {$y_b - 2.2}]
array set track [list c $y_sgc s $y_sgt r $y_vb h $y_h]
array set track_net {c sgc s sgt r vb h h}

set x_sgc -3.0
set x_vb -9.0
set x_a 0.0
set x_sgt 3.0
set x_h 4.5
set x_cg 8.5

# contact strip to a track: metal1 and via1
proc drop {inst term y} {
    stub $inst $term $y
    via 1 [tx $inst $term] $y
}

# contact strip to the channel's tap strip (local interconnect, vdd) through one mcon
proc vdd_drop {inst term} {
    global y_t2 dev_y
    set over [expr {$dev_y($inst) > $y_t2 ? -0.145 : 0.145}]
    stub $inst $term [expr {$y_t2 + $over}]
    set x [tx $inst $term]
    rect mcon [expr {$x - 0.085}] [expr {$y_t2 - 0.085}] [expr {$x + 0.085}] [expr {$y_t2 + 0.085}]
}

proc prow {name units y side} {
    global pitch track track_net reach
    set n [llength $units]
    set gates {}
    set i 0
    foreach u $units {
        set x [expr {($i - ($n - 1) / 2.0) * $pitch}]
        set inst $name$i
        mos $inst sky130_fd_pr__pfet_01v8_lvt $x $y 0 w 2 l 4 nf 1 guard 0 \
            topc [expr {$side == "top"}] botc [expr {$side == "bot"}]
        vdd_drop $inst s
        switch $u {
            dum { diode $inst $side; vdd_drop $inst d }
            d - t { diode $inst $side; lappend gates $x }
            m { drop $inst d $::y_itm; set ::x_itm [tx $inst d]; lappend gates $x }
            default { drop $inst d $track($u); lappend reach($track_net($u)) [tx $inst d]; lappend gates $x }
        }
        incr i
    }
    hwire metal1 [expr {[lindex $gates 0] - 1.865}] [expr {[lindex $gates end] + 1.865}] [gy ${name}1 $side] 0.23
    return [list [lindex $gates 0] [gy ${name}1 $side]]
}

set pin_icopy [prow xpa $row_a $y_a top]
set pin_ithr [prow xpb $row_b $y_b bot]

# inverter PMOS at the end of row A, in the same n-well
set x_ip [expr {5.5 * $pitch}]
mos xip sky130_fd_pr__pfet_01v8 $x_ip $y_a 0 w 1 l 1 nf 1 guard 0 topc 1 botc 0
drop xip d $y_sgc
hwire metal2 [tx xip d] [expr {[tx xip d] - 0.8}] $y_sgc
via 2 [expr {[tx xip d] - 0.8}] $y_sgc
hwire metal3 [expr {[tx xip d] - 0.8}] $x_cg $y_sgc
via 1 $x_ip [gy xip top]
vwire metal2 $x_ip [gy xip top] $y_h
lappend reach(h) $x_ip

# power-down PMOS beside it: Mips (the inverter's pull-up cut, ip), then the alive nor's series pair
# (Map1 gated by cg, Map2 by pdi, an between them); trunks for pdi, cg and alive down the right side
set x_ips [expr {$x_ip + 2.05}]
set x_ap1 [expr {$x_ip + 4.6}]
set x_ap2 [expr {$x_ip + 6.5}]
set x_alive 37.2
set x_pdi 37.9
set x_cg2 38.6
mos xips sky130_fd_pr__pfet_01v8 $x_ips $y_a 0 w 2 l 0.5 nf 1 guard 0 topc 1 botc 0
mos xap1 sky130_fd_pr__pfet_01v8 $x_ap1 $y_a 1 w 0.84 l 0.5 nf 1 guard 0 topc 1 botc 0
mos xap2 sky130_fd_pr__pfet_01v8 $x_ap2 $y_a 1 w 0.84 l 0.5 nf 1 guard 0 topc 1 botc 0
hwire metal1 [tx xip s] [tx xips d] $y_a 0.23
hwire metal1 [tx xap1 d] [tx xap2 s] $y_a 0.23
vdd_drop xips s
vdd_drop xap1 s
via 1 $x_ips [gy xips top]
via 1 $x_ap2 [gy xap2 top]
hwire metal2 $x_ips $x_pdi [gy xips top]
vwire metal2 $x_ap2 [gy xap2 top] [gy xips top]
via 2 $x_pdi [gy xips top]
via 1 $x_ap1 [gy xap1 top]
vwire metal2 $x_ap1 [gy xap1 top] -0.6
hwire metal2 $x_ap1 $x_cg2 -0.6
via 2 $x_cg2 -0.6
via 1 [tx xap2 d] $y_a
hwire metal2 [tx xap2 d] $x_alive $y_a
via 2 $x_alive $y_a

# channel tracks and their trunks' top ends
foreach n {sgc sgt vb h} y [list $y_sgc $y_sgt $y_vb $y_h] x [list $x_sgc $x_sgt $x_vb $x_h] {
    lappend reach($n) $x
    set xs [lsort -real $reach($n)]
    hwire metal2 [lindex $xs 0] [lindex $xs end] $y
    via 2 $x $y
}

# n-well and its tap ring; the channel's strip carries no metal, so drains cross it
rect nwell [expr {-$edge - 0.8}] [expr {$y_t3 - 0.6}] [expr {$edge + 0.8}] [expr {$y_t1 + 0.6}]
foreach y [list $y_t1 $y_t3] { tap n x [expr {-$edge - 0.205}] [expr {$edge + 0.205}] $y }
tap n x [expr {-$edge - 0.205}] [expr {$edge + 0.205}] $y_t2 0
foreach x [list -$edge $edge] { tap n y [expr {$y_t3 - 0.205}] [expr {$y_t1 + 0.205}] $x }

# NMOS group
set y_p1 [expr {$y_t3 - 1.5}]
set y_na1 [expr {$y_p1 - 0.9}]
set y_na2 [expr {$y_p1 - 1.7}]
set y_n1 [expr {$y_na2 - 1.7}]

# followers and shunts, mirror-symmetric about node a
mos xmac sky130_fd_pr__nfet_01v8_lvt -5.1 $y_n1 0 w 2 l 1 nf 1 guard 0 topc 0 botc 1
mos xmbc sky130_fd_pr__nfet_01v8 -1.8 $y_n1 1 w 2 l 2 nf 1 guard 0 topc 0 botc 1
mos xmbt sky130_fd_pr__nfet_01v8 1.8 $y_n1 0 w 2 l 2 nf 1 guard 0 topc 0 botc 1
mos xmat sky130_fd_pr__nfet_01v8_lvt 5.1 $y_n1 1 w 2 l 1 nf 1 guard 0 topc 0 botc 1
foreach inst {xmac xmat} {
    stub $inst d $y_na1
    via 1 [tx $inst d] $y_na1
    stub $inst s $y_na2
    via 1 [tx $inst s] $y_na2
}
foreach inst {xmbc xmbt} {
    stub $inst d $y_na2
    via 1 [tx $inst d] $y_na2
    stub $inst s $y_p1
}
hwire metal2 [tx xmac d] $x_sgc $y_na1
hwire metal2 [tx xmat d] $x_sgt $y_na1
hwire metal2 [tx xmac s] [tx xmat s] $y_na2
via 2 $x_sgc $y_na1
via 2 $x_sgt $y_na1
via 2 $x_a $y_na2

set y_nb1 [expr {$y_n1 - 2.1}]
set y_nb2 [expr {$y_n1 - 2.9}]
set y_nb3 [expr {$y_n1 - 3.7}]
gstub xmac bot -5.1 $y_nb1
via 1 -5.1 $y_nb1
gstub xmat bot 5.1 $y_nb1
via 1 5.1 $y_nb1
gstub xmbc bot -1.8 $y_nb2
via 1 -1.8 $y_nb2
gstub xmbt bot 1.8 $y_nb2
via 1 1.8 $y_nb2

# replica, its decoupling, rail-to-rail stage and corrective, gate contacts on top
set y_g2 [expr {$y_nb3 - 0.7}]
foreach {inst dev x w l nf} {
    xcvb sky130_fd_pr__nfet_01v8 -23.5 4 8 2
    xmr  sky130_fd_pr__nfet_01v8 -7.5 1 10 1
    xmh  sky130_fd_pr__nfet_01v8 2.6 2 2 1
    xin  sky130_fd_pr__nfet_01v8 6.8 1 1 1
    xmk  sky130_fd_pr__nfet_01v8 14.5 1 8 1
} {
    mos $inst $dev $x [expr {$y_g2 - 0.275 - $w / 2.0}] 0 w $w l $l nf $nf guard 0 topc 1 botc 0
}
set y_nc [expr {$y_g2 - 4.975}]
set y_nc2 [expr {$y_nc - 0.8}]
set y_p3 [expr {$y_nc - 1.7}]

# MOS decoupling of vb: two fingers, drains at both ends, shared source
set e [expr {$dev_l(xcvb) + 0.29}]
foreach dx [list -$e 0 $e] {
    vwire metal1 [expr {$dev_x(xcvb) + $dx}] $y_p3 [expr {$dev_y(xcvb) - $dev_w(xcvb) / 2.0}] 0.23
}
hwire metal1 [expr {$dev_x(xcvb) - $e + 0.28}] [expr {$dev_x(xcvb) + $e - 0.28}] [gy xcvb top] 0.23
gstub xcvb top -20.0 $y_nb1
via 1 -20.0 $y_nb1

diode xmr top
stub xmr s $y_p3
gstub xmr top -10.0 $y_nb1
via 1 -10.0 $y_nb1
hwire metal2 -20.0 5.1 $y_nb1
via 2 $x_vb $y_nb1

gstub xmh top 2.4 $y_nb2
via 1 2.4 $y_nb2
hwire metal2 -1.8 $x_sgc $y_nb2
hwire metal2 1.8 $x_sgt $y_nb2
via 2 $x_sgc $y_nb2
via 2 $x_sgt $y_nb2
stub xmh d $y_nc
via 1 [tx xmh d] $y_nc
stub xmh s $y_p3
hwire metal2 [tx xmh d] $x_h $y_nc
via 2 $x_h $y_nc

gstub xin top 6.8 $y_nb3
via 1 6.8 $y_nb3
hwire metal2 $x_h 6.8 $y_nb3
via 2 $x_h $y_nb3
stub xin d $y_nc
via 1 [tx xin d] $y_nc
stub xin s $y_p3
hwire metal2 [tx xin d] $x_cg $y_nc
via 2 $x_cg $y_nc

gstub xmk top 11.0 $y_nb3
via 1 11.0 $y_nb3
hwire metal2 $x_cg 11.0 $y_nb3
via 2 $x_cg $y_nb3
stub xmk s $y_p3

# power-down NMOS right of the corrective: Mhl (h) and Mcl (cg) to vss, the alive nor's pull-downs
foreach {inst x flip l} {xmhl 22.0 0 1 xmcl 24.5 0 1 xan1 27.0 0 0.5 xan2 29.0 1 0.5} {
    mos $inst sky130_fd_pr__nfet_01v8 $x [expr {$y_g2 - 0.275 - 0.21}] $flip w 0.42 l $l nf 1 guard 0 topc 1 botc 0
    stub $inst s $y_p3
}
foreach {inst y} [list xmhl $y_nb1 xmcl $y_nb1 xan2 $y_nb1 xan1 $y_nb3] {
    gstub $inst top $dev_x($inst) $y
    via 1 $dev_x($inst) $y
}
foreach {inst y} [list xmhl $y_nc2 xmcl $y_nc xan1 $y_nc xan2 $y_nc] {
    stub $inst d $y
    via 1 [tx $inst d] $y
}
hwire metal2 $x_h [tx xmhl d] $y_nc2
via 2 $x_h $y_nc2
hwire metal2 $x_cg [tx xmcl d] $y_nc
hwire metal2 11.0 $x_cg2 $y_nb3
via 2 $x_cg2 $y_nb3
hwire metal2 $dev_x(xmhl) $x_pdi $y_nb1
via 2 $x_pdi $y_nb1
hwire metal2 [tx xan1 d] $x_alive $y_nc
via 2 $x_alive $y_nc

# substrate tap ring of the NMOS group
foreach y [list $y_p1 $y_p3] { tap p x [expr {-$edge - 0.205}] [expr {$edge + 0.205}] $y }
foreach x [list -$edge $edge] { tap p y [expr {$y_p3 - 0.205}] [expr {$y_p1 + 0.205}] $x }

# MIM capacitors side by side, bottom plates (node a) joined on the axis
set y_cap [expr {$y_p3 - 0.9 - 8.2}]
foreach {inst x flip} [list xcmc -8.93 0 xcmt 8.93 1] {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w 16 l 16
    select cell $inst
    move to [um [expr {$x - 8.93}]] [um [expr {$y_cap - 8.2}]]
    if {$flip} { sideways }
    select clear
}
rect metal4 -0.5 [expr {$y_cap - 8.14}] 0.5 [expr {$y_cap + 8.14}]
set y_v3 [expr {$y_cap + 9.8}]
foreach x [list $x_sgc $x_sgt] {
    via 3 $x $y_v3
    vwire metal4 $x $y_v3 [expr {$y_cap + 7.5}] 0.42
}

# trunks on metal3
vwire metal3 $x_sgc $y_sgc $y_v3
vwire metal3 $x_sgt $y_sgt $y_v3
vwire metal3 $x_vb $y_vb $y_nb1
vwire metal3 $x_h $y_h $y_nc2
vwire metal3 $x_alive $y_a $y_nc
vwire metal3 $x_pdi [gy xips top] $y_nb1
vwire metal3 $x_cg2 -0.6 $y_nb3
vwire metal3 $x_cg $y_sgc $y_nc
vwire metal3 $x_a $y_na2 [expr {$y_cap + 8.0}]

# ports in the subcircuit's order, then the inner nets that benches reach
pin vdd metal1 0.0 $y_t1 1
pin vss metal1 0.0 $y_p3 2
pin icopy metal1 {*}$pin_icopy 3
pin ithr metal1 {*}$pin_ithr 4
pin kick metal1 [tx xmk d] [expr {$dev_y(xmk)}] 5
pin pdi metal3 $x_pdi [expr {$y_b - 1.0}] 6
pin alive metal3 $x_alive [expr {$y_b - 1.0}] 7
pin itim metal2 $x_itm $y_itm 8
pin sgc metal2 [expr {$x_sgc - 2.0}] $y_sgc
pin sgt metal2 [expr {$x_sgt + 2.0}] $y_sgt
pin a metal2 [expr {$x_a + 1.5}] $y_na2
pin vb metal2 [expr {$x_vb + 2.0}] $y_vb
pin h metal2 [expr {$x_h + 2.0}] $y_h
pin cg metal2 [expr {$x_cg - 1.0}] $y_nc

select top cell
puts "pb_guard bounding box (um): [expr {[lindex [box values] 0] / 200.0}] [expr {[lindex [box values] 1] / 200.0}] [expr {[lindex [box values] 2] / 200.0}] [expr {[lindex [box values] 3] / 200.0}]"
gds write build/layout/pb_guard.gds
quit -noprompt
