drc off
cellname rename (UNNAMED) pb_core
load pb_core

# sizes, as in spice/pb_core.spice
set wm 5.0;   set lm 4.0                ;# mirror unit Mp1a..Mp2b, one finger each
set wc 12.0;  set lc 3.0;  set nfc 4    ;# Mpc1, Mpc2: finger width, length, fingers (even)
set wb 0.35;  set lbp 40.0; set lbn 40.0 ;# Rbp, Rbn
set wn 10.0;  set ln 2.0;  set nfu 2    ;# M1, M2 units, Mnc1, Mnc2: fingers of wn (even)
set nm2 4                               ;# M2 units (even)
set wcp 5.0;  set nfcp 1                ;# Mcp
set wsw 10.0; set lsw 0.15; set nfsw 16 ;# trim switches
set wr 1.41;  set lr 3.1                ;# ladder unit

# ladder array, left to right: top net, bottom net of each body (d: dummy, both ends on the ring);
# each segment is symmetric about the centre body, fixed and switched segments alternating
set ladder {
    {vss vss} {rs f1} {f8 n1} {f2 f1} {vss n4} {f2 f3} {n3m n1} {f8 n1} {n3 n4} {f4 f3} {vss n4}
    {n3 n2}
    {vss n4} {f4 f5} {n3 n4} {f8 n1} {n3m n2} {f6 f5} {vss n4} {f6 f7} {f8 n1} {f8 f7} {vss vss}
}
set ttrack {f2 1 f4 1 f6 1 n3m 2 n3 3 f8 4 rs 5}
set btrack {f1 1 f3 1 f5 1 f7 1 n1 2 n2 3 n4 4}
# trim switches, left to right: name, gate pin, net of even strips, net of odd strips
set switches {{S3 trim3 n2 n1} {S2 trim2 n3 n2} {S1 trim1 n4 n3} {S0 trim0 vss n4}}

proc r {layer x1 y1 x2 y2} {
    set a [expr {round(200 * min($x1, $x2))}]
    set b [expr {round(200 * min($y1, $y2))}]
    set c [expr {round(200 * max($x1, $x2))}]
    set d [expr {round(200 * max($y1, $y2))}]
    box values ${a}i ${b}i ${c}i ${d}i
    paint $layer
}
proc hw {layer y x1 x2 {wd 0.3}} { r $layer $x1 [expr {$y - $wd / 2}] $x2 [expr {$y + $wd / 2}] }
proc vw {layer x y1 y2 {wd 0.3}} { r $layer [expr {$x - $wd / 2}] $y1 [expr {$x + $wd / 2}] $y2 }
proc sq {layer x y s} { r $layer [expr {$x - $s / 2}] [expr {$y - $s / 2}] [expr {$x + $s / 2}] [expr {$y + $s / 2}] }
proc v1 {x y} { sq metal1 $x $y 0.32; sq metal2 $x $y 0.32; sq via1 $x $y 0.26 }
proc v2 {x y} { sq metal2 $x $y 0.38; sq metal3 $x $y 0.34; sq via2 $x $y 0.28 }
proc v12 {x y} { v1 $x $y; v2 $x $y }
proc mc {x y} { sq metal1 $x $y 0.29; sq mcon $x $y 0.17 }
proc tap3 {x y} { mc $x $y; v1 $x $y; v2 $x $y }

proc place {inst x y} {
    select cell $inst
    set b [box values]
    set w [expr {[lindex $b 2] - [lindex $b 0]}]
    set h [expr {[lindex $b 3] - [lindex $b 1]}]
    move to [expr {round($x * 200 - $w / 2.0)}]i [expr {round($y * 200 - $h / 2.0)}]i
}
proc dev {inst type x y args} {
    box values 0 0 0 0
    eval magic::gencell sky130::$type $inst $args
    place $inst $x $y
}
proc pin {name index layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
proc tag {name layer x y} {
    box values [expr {round(200 * $x)}]i [expr {round(200 * $y)}]i [expr {round(200 * $x)}]i [expr {round(200 * $y)}]i
    label $name c $layer
}
# strip k of a row of nf fingers of length l centred at cx (the generator's pitch is l + 0.29)
proc sx {cx nf l k} { return [expr {$cx + ($k - $nf / 2.0) * ($l + 0.29)}] }

# generator geometry (um from a device's centre): an NMOS ring is w/2 + 0.715 high with one row
# of gate contacts, w/2 + 0.87 with two; a PMOS ring w/2 + 0.74; rings are 0.17 wide, and
# nf fingers take nf * (l + 0.29) / 2 + 0.655 each side; one contact row shifts the diffusion
# 0.155 (NMOS) or 0.18 (PMOS) away from it
set nwm 2.5                             ;# n-well margin around the PMOS band
set x0 [expr {$lbp / 2 + 2.775 + $nwm + 0.2}]
set rh 0.17

# --- bands, bottom to top
set hsw [expr {$wsw / 2 + 0.87}]
set ys [expr {$hsw + 0.45}]
set nr [llength $ladder]
set lhx [expr {$nr * ($wr + 0.48) / 2 + 0.41}]
set lhy [expr {$lr / 2 + 2.73}]
set nbt 4
set yl [expr {$ys + $hsw + 0.55 + ($nbt - 1) * 0.7 + 0.5 + $lhy}]
proc ytop {k} { return [expr {$::yl + $::lhy + 0.5 + ($k - 1) * 0.7}] }
proc ybot {k} { return [expr {$::yl - $::lhy - 0.5 - ($k - 1) * 0.7}] }
set hn [expr {$wn / 2 + 0.715}]
set ym [expr {[ytop 5] + 0.5 + $hn}]
set yc [expr {$ym + 2 * $hn - $rh}]
set hcp [expr {$wcp / 2 + 0.715}]
set ycp [expr {$ym + $hn + $hcp - $rh}]
set hrn [expr {$wb / 2 + 0.65}]
set yrn [expr {$yc + $hn + $hrn + 0.3}]
set yp [expr {$yrn + $hrn + 0.6 + $nwm + $wc / 2 + 0.74}]
set hrp [expr {$wb / 2 + 0.955}]
set yrp [expr {$yp + $wc / 2 + 0.74 + 1.16 + $hrp}]

# --- PMOS band: Mpc1, mirror, Mpc2 in one row, Rbp above, all in one n-well
set pm [expr {$lm + 0.29}]
set pc [expr {$lc + 0.29}]
set mhx [expr {$pm + 0.655}]
set chx [expr {$nfc * $pc / 2 + 0.655}]
set xc1 [expr {$x0 - $mhx - $chx + $rh}]
set xc2 [expr {$x0 + $mhx + $chx - $rh}]
dev xmir sky130_fd_pr__pfet_01v8_lvt $x0 $yp w $wm l $lm nf 2 m 2 guard 1
dev xpc1 sky130_fd_pr__pfet_01v8_lvt $xc1 $yp w $wc l $lc nf $nfc guard 1 topc 1 botc 0
dev xpc2 sky130_fd_pr__pfet_01v8_lvt $xc2 $yp w $wc l $lc nf $nfc guard 1 topc 1 botc 0
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrbp w $wb l $lbp nx 1 guard 1 n_guard 1
select cell xrbp
rotate 90
place xrbp $x0 $yrp
r nwell [expr {$x0 - $lbp / 2 - 2.775 - $nwm}] [expr {$yp - $wc / 2 - 0.74 - $nwm}] [expr {$x0 + $lbp / 2 + 2.775 + $nwm}] [expr {$yrp + $hrp + $nwm}]

# mirror rows: bottom xa vdd xb, top xb vdd xa (Mp1a, Mp2a below; Mp2b, Mp1b above)
set ro [expr {$wm / 2 + 0.59}]
set ytr [expr {$yp + $ro}]
set ybr [expr {$yp - $ro}]
set dl [expr {$wm / 2 - 0.8}]
set ypc [expr {$yp + $wc / 2 - 0.18 + 0.32}]
set ypcg [expr {$yp + $wc / 2 + 0.74 + 0.6}]
set yxbt [expr {$ytr - $dl}]
set yxat [expr {$ytr + $dl}]
set yxb [expr {$ybr - $dl}]
r metal1 [expr {$x0 - $pm + 0.165}] [expr {$yp - 0.385}] [expr {$x0 + $pm - 0.165}] [expr {$yp + 0.385}]
v1 [expr {$x0 - $pm}] $yxbt
v1 [expr {$x0 + $pm}] $yxat
v1 [expr {$x0 - $pm}] $yxb
v1 [expr {$x0 + $pm}] $yxb
v12 $x0 $ytr
v12 $x0 $ybr
v1 [expr {$x0 + $pm / 2}] $yp

# cascodes: sources on even strips, drains on odd; Mpc1's drains (ncg) down to a bar under the row
set xl [sx $xc1 $nfc $lc 0]
set xr [sx $xc2 $nfc $lc $nfc]
hw metal2 $yxat $xl [expr {$x0 + $pm}]
hw metal2 $yxb $xl [expr {$x0 - $pm}]
hw metal2 $yxbt [expr {$x0 - $pm}] $xr
hw metal2 $yxb [expr {$x0 + $pm}] $xr
set xpg [expr {$x0 + $lbp / 2 + 1.0}]
hw metal2 $yp [expr {$x0 + $pm / 2}] $xpg
set yncg [expr {$yp - $wc / 2 - 0.74 - 0.66}]
set xnl [expr {$x0 - $lbn / 2 - 1.0}]
for {set k 0} {$k <= $nfc} {incr k} {
    set a [sx $xc1 $nfc $lc $k]
    set b [sx $xc2 $nfc $lc $k]
    if {$k % 2 == 0} {
        v1 $a $yxat; v1 $a $yxb
        v1 $b $yxbt; v1 $b $yxb
    } else {
        vw metal1 $a [expr {$yncg - 0.15}] [expr {$yp - $wc / 2 - 0.18}] 0.23
        v1 $b $yp
    }
}
hw metal1 $yncg $xnl [sx $xc1 $nfc $lc [expr {$nfc - 1}]]

# cascode gates (pcg): a bar over each row's contacts, a line to Rbp over the n-well
foreach xc [list $xc1 $xc2] {
    r metal1 [expr {[sx $xc $nfc $lc 0] + 0.165}] [expr {$ypc - 0.115}] [expr {[sx $xc $nfc $lc $nfc] - 0.165}] [expr {$ypc + 0.115}]
    vw metal1 $xc [expr {$ypc - 0.1}] $ypcg
    v1 $xc $ypcg
}
hw metal2 $ypcg $xnl [expr {$xc2 + 0.2}]
vw metal1 $xnl $ypcg $yrp
v1 $xnl $ypcg
# pg: Mpc2's drains and the mirror's gates to Rbp's other end
vw metal1 $xpg $yp $yrp
v1 $xpg $yp

# vdd: mirror sources and the two n-well rings on one metal3 line
set yvt [expr {$yrp + $hrp + 0.6}]
vw metal3 $x0 [expr {$ybr - 0.2}] $yvt 0.34
tap3 $x0 [expr {$yp + $wm + 1.505 - 0.085}]
tap3 $x0 [expr {$yrp + $hrp - 0.085}]

# --- NMOS band: M2 units, M1, M2 units in one row (a dummy at each end), cascodes above, Rbn above
set p [expr {$ln + 0.29}]
set nfg [expr {$nm2 / 2 * $nfu + 1}]
set ghx [expr {$nfg * $p / 2 + 0.655}]
set m1hx [expr {$nfu * $p / 2 + 0.655}]
set xgl [expr {$x0 - $ghx - $m1hx + $rh}]
set xgr [expr {$x0 + $ghx + $m1hx - $rh}]
dev xgl sky130_fd_pr__nfet_01v8 $xgl $ym w $wn l $ln nf $nfg guard 1 topc 1 botc 0
dev xm1 sky130_fd_pr__nfet_01v8 $x0 $ym w $wn l $ln nf $nfu guard 1 topc 1 botc 0
dev xgr sky130_fd_pr__nfet_01v8 $xgr $ym w $wn l $ln nf $nfg guard 1 topc 1 botc 0
set ydt [expr {$ym + $wn / 2 - 0.155}]
set ydb [expr {$ym - $wn / 2 - 0.155}]
set yng [expr {$ydt + 0.275}]
set yyb [expr {$ym + 2.0}]
set yya [expr {$ym - 2.0}]
set yrs [ytop 5]
set xrs {}
# ng bar over the gate contacts of M2 and M1, out over the ring to the right side
set xng [expr {$x0 + $lbn / 2 + 1.0}]
set xj [expr {[sx $xgr $nfg $ln [expr {$nfg - 1}]] - 0.5}]
set yj [expr {$ym + $hn + 0.5}]
r metal1 [expr {[sx $xgl $nfg $ln 1] + 0.165}] [expr {$yng - 0.115}] [expr {$xj + 0.5 - 0.165}] [expr {$yng + 0.115}]
vw metal1 $xj $yng $yj 0.23
hw metal1 $yj $xj $xng 0.23
for {set k 0} {$k <= $nfg} {incr k} {
    foreach xg [list $xgl $xgr] kk [list $k [expr {$nfg - $k}]] {
        set x [sx $xg $nfg $ln $kk]
        if {$k == 0 || $k % 2 == 1} {
            vw metal1 $x [expr {$yrs - 0.15}] $ydb 0.23
            v1 $x $yrs
            lappend xrs $x
        } else {
            v1 $x $yyb
        }
    }
}
# dummies: gate to their outer strip (rs)
foreach xg [list $xgl $xgr] k0 [list 0 $nfg] k1 [list 1 [expr {$nfg - 1}]] {
    set a [sx $xg $nfg $ln $k0]
    set b [sx $xg $nfg $ln $k1]
    r metal1 [expr {min($a, $b) + 0.165}] [expr {$yng - 0.115}] [expr {max($a, $b) - 0.165}] [expr {$yng + 0.115}]
    set s [expr {$b > $a ? 1 : -1}]
    r metal1 [expr {$a - 0.115 * $s}] [expr {$ydt - 0.1}] [expr {$a + 0.7 * $s}] [expr {$yng + 0.115}]
}
hw metal2 $yyb [sx $xgl $nfg $ln 2] [sx $xgr $nfg $ln [expr {$nfg - 2}]]
# M1: sources to the ring in li, drain up on metal3
for {set k 0} {$k <= $nfu} {incr k} {
    set x [sx $x0 $nfu $ln $k]
    if {$k % 2 == 0} {
        r locali [expr {$x - 0.085}] [expr {$ym - $hn + 0.1}] [expr {$x + 0.085}] [expr {$ydb + 0.05}]
    } else {
        v12 $x $yya
        vw metal3 $x $yya [expr {$yc - 2.0}] 0.34
    }
}

# cascodes Mnc2 (over the left M2 units) and Mnc1 (over M1): sources on even strips
set xn2 $xgl
dev xnc2 sky130_fd_pr__nfet_01v8 $xn2 $yc w $wn l $ln nf $nfu guard 1 topc 1 botc 0
dev xnc1 sky130_fd_pr__nfet_01v8 $x0 $yc w $wn l $ln nf $nfu guard 1 topc 1 botc 0
set ysc [expr {$yc - 2.0}]
set ydc [expr {$yc + 2.0}]
set yncb [expr {$yc + $wn / 2 - 0.155 + 0.275}]
foreach xc [list $xn2 $x0] {
    hw metal2 $ysc [sx $xc $nfu $ln 0] [sx $xc $nfu $ln $nfu]
    for {set k 0} {$k <= $nfu} {incr k 2} { v1 [sx $xc $nfu $ln $k] $ysc }
}
v2 $xn2 $yyb
vw metal3 $xn2 $yyb $ysc 0.34
v2 $xn2 $ysc
v2 $x0 $ysc
# Mnc1 drains (ng) straight down to the ng bar; Mnc2 drains (pcg) up on metal3
for {set k 1} {$k <= $nfu} {incr k 2} {
    vw metal1 [sx $x0 $nfu $ln $k] $yng [expr {$yc - $wn / 2 - 0.1}] 0.23
    v1 [sx $xn2 $nfu $ln $k] $ydc
}
hw metal2 $ydc [sx $xn2 $nfu $ln 1] [sx $xn2 $nfu $ln [expr {$nfu - 1}]]
v2 $xn2 $ydc
vw metal3 $xn2 $ydc $ypcg 0.34
v2 $xn2 $ypcg
# ncg: cascode gate bar, Rbn's left end, Mpc1's drains
r metal1 $xnl [expr {$yncb - 0.115}] [expr {[sx $x0 $nfu $ln $nfu] - 0.165}] [expr {$yncb + 0.115}]
vw metal1 $xnl $yncb $yncg

# Mcp over the right M2 units: gate contact below, onto the ng bar; source to the ring in li
set xcp $xgr
dev xcp sky130_fd_pr__nfet_01v8 $xcp $ycp w $wcp l $ln nf $nfcp guard 1 topc 0 botc 1
set a [sx $xcp $nfcp $ln 0]
set xic [sx $xcp $nfcp $ln $nfcp]
r metal1 [expr {$a + 0.165}] [expr {$yng - 0.1}] [expr {$xic - 0.165}] [expr {$ycp - $wcp / 2 + 0.155 - 0.2}]
r locali [expr {$a - 0.085}] [expr {$ycp + $wcp / 2 + 0.155 - 0.05}] [expr {$a + 0.085}] [expr {$ycp + $hcp - 0.1}]
set yic [expr {$ycp + $hcp + 0.8}]
vw metal1 $xic [expr {$ycp + $wcp / 2}] $yic 0.23

# Rbn above the cascodes, on their ring; ng down the right side
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrbn w $wb l $lbn nx 1 guard 1
select cell xrbn
rotate 90
place xrbn $x0 $yrn
vw metal1 $xng $yj $yrn 0.23
# its ring apart from the cascodes' (their contacts do not line up), joined in li
vw locali [expr {$xn2 + 2.5}] [expr {$yc + $hn - 0.1}] [expr {$yrn - $hrn + 0.1}]

# --- ladder: one array of equal units, dummies at the ends, tracks above and below on metal2
set pr [expr {$wr + 0.48}]
set ypad [expr {$lr / 2 + 2.05}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 xlad w $wr l $lr nx $nr guard 1
place xlad $x0 $yl
array set tx {}
proc reach {net x} {
    if {[info exists ::tx($net)]} {
        set ::tx($net) [list [expr {min([lindex $::tx($net) 0], $x)}] [expr {max([lindex $::tx($net) 1], $x)}]]
    } else {
        set ::tx($net) [list $x $x]
    }
}
array set ty {}
foreach {n k} $ttrack { set ty($n) [ytop $k] }
foreach {n k} $btrack { set ty($n) [ybot $k] }
for {set i 0} {$i < $nr} {incr i} {
    set x [expr {$x0 + ($i - ($nr - 1) / 2.0) * $pr}]
    foreach net [lindex $ladder $i] s {1 -1} {
        if {$net eq "vss"} {
            r locali [expr {$x - 0.3}] [expr {$yl + $s * ($ypad - 0.1)}] [expr {$x + 0.3}] [expr {$yl + $s * ($lhy - 0.1)}]
        } else {
            vw metal1 $x [expr {$yl + $s * ($ypad - 0.2)}] [expr {$ty($net) + $s * 0.15}]
            v1 $x $ty($net)
            reach $net $x
        }
    }
}
foreach x $xrs { reach rs $x }

# --- trim switches under the ladder: gates on both sides joined at the left, pins at the bottom
set psw [expr {$lsw + 0.33}]
set swhx [expr {$nfsw * $psw / 2 + 0.655}]
set nsw [llength $switches]
set ya [expr {$ys - 1.5}]
set yb [expr {$ys + 1.5}]
set yg [expr {$wsw / 2 + 0.275}]
for {set i 0} {$i < $nsw} {incr i} {
    foreach {name gate na nb} [lindex $switches $i] break
    set xs [expr {$x0 + ($i - ($nsw - 1) / 2.0) * (2 * $swhx - $rh)}]
    dev x$name sky130_fd_pr__nfet_01v8 $xs $ys w $wsw l $lsw nf $nfsw guard 1
    set xa [expr {$xs - $nfsw * $psw / 2}]
    set xb [expr {$xs + $nfsw * $psw / 2}]
    hw metal2 $ya $xa $xb 0.4
    hw metal2 $yb $xa $xb 0.4
    for {set k 0} {$k <= $nfsw} {incr k} {
        v1 [expr {$xa + $k * $psw}] [expr {$k % 2 == 0 ? $ya : $yb}]
    }
    set xe [expr {$xs - $swhx + 0.21}]
    foreach s {1 -1} {
        r metal1 [expr {$xe - 0.115}] [expr {$ys + $s * ($yg - 0.115)}] [expr {$xb - 0.125}] [expr {$ys + $s * ($yg + 0.115)}]
    }
    vw metal1 $xe [expr {$ys - $yg - 0.115}] [expr {$ys + $yg + 0.115}] 0.23
    pin $gate [expr {6 - $i}] metal1 [expr {$xs - 0.3}] [expr {$ys - $hsw - 0.4}] [expr {$xs + 0.3}] [expr {$ys - $yg + 0.1}]
    foreach net [list $na $nb] y [list $ya $yb] dx {1.9 -1.9} {
        if {$net eq "vss"} continue
        set x [expr {$xs + $dx}]
        v2 $x $y
        vw metal3 $x $y $ty($net) 0.34
        v2 $x $ty($net)
        reach $net $x
    }
}
# tracks
foreach net [array names tx] {
    hw metal2 $ty($net) [expr {[lindex $tx($net) 0] - 0.19}] [expr {[lindex $tx($net) 1] + 0.19}] 0.38
}

# --- vss: S0's sources, the switch rings, the ladder ring and the NMOS band's rings on one line
set xvs [expr {$x0 + $lhx - 0.085}]
set xs0 [expr {$x0 + ($nsw - 1) / 2.0 * (2 * $swhx - $rh)}]
hw metal2 $ya [expr {$xs0 + $nfsw * $psw / 2}] $xvs 0.4
mc [expr {$xs0 + $swhx - 0.085}] $ya
v1 [expr {$xs0 + $swhx - 0.085}] $ya
v2 $xvs $ya
tap3 $xvs $yl
tap3 $xvs [expr {$yrn - $hrn + 0.085}]
vw metal3 $xvs $ya [expr {$yrn - $hrn + 0.3}] 0.34

# --- ports, in the order of the subcircuit
pin vdd 1 metal3 [expr {$x0 - 0.17}] [expr {$yvt - 0.4}] [expr {$x0 + 0.17}] $yvt
pin vss 2 metal3 [expr {$xvs - 0.17}] [expr {$yl - 1.0}] [expr {$xvs + 0.17}] [expr {$yl + 1.0}]
pin pg 7 metal1 [expr {$xpg - 0.15}] [expr {$yp + 2.0}] [expr {$xpg + 0.15}] [expr {$yp + 3.0}]
pin icopy 8 metal1 [expr {$xic - 0.115}] [expr {$yic - 0.4}] [expr {$xic + 0.115}] $yic

# inner nets named for the benches
tag ng metal1 [expr {$xng - 1.0}] $yng
tag pcg metal2 [expr {$x0 - 2.0}] $ypcg
tag ncg metal1 [expr {$xnl + 1.0}] $yncg

select top cell
gds write build/layout/pb_core.gds
quit -noprompt
