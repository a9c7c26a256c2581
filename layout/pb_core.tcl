drc off
cellname rename (UNNAMED) pb_core
load pb_core

# sizes, as in spice/pb_core.spice; w is a finger's width
set wm 7.5;   set lm 4.0                  ;# mirror unit: Mp1a..Mp2b, Mrqa, Mrqb, one finger each
set wpc 32.0; set lpc 2.0; set nfpc 8     ;# Mpc1, Mpc2
set wpd 24.0; set lpd 1.0                 ;# Mpd1
set wq2 32.0; set lq2 2.0; set nfq2 2     ;# Mrp2
set wq1 2.5;  set lq1 5.3                 ;# Mrp1
set wn 10.0;  set ln 2.0;  set nfu 2      ;# M1, M2 units, Mnc1, Mnc2: fingers of wn (even)
set nm2 4                                 ;# M2 units (even)
set wnd 10.0; set lnd 1.0                 ;# Mnd2
set wr3 5.0;  set lr3 2.0                 ;# Mrs3
set wr2 5.0;  set lr2 2.0                 ;# Mrs2, Mrn2 (one row: ws rn ncg)
set wcl 1.0;  set lcl 1.0                 ;# Mcl
set wf 4.0;   set lf 1.0                  ;# Mf, in its own p-well
set wfs 1.0;  set lfs 8.0                 ;# Mfs
set wcp 5.0;  set lcp 2.0                 ;# Mcp
set wpw 1.0;  set lpw 1.0                 ;# Mpdp, Mpdn (power-down)
set wsw 20.0; set nfsw 20                 ;# S0..S3, l=0.15
set wsb 10.0; set nfsb 2                  ;# SB0..SB3, l=0.15
set wr 1.41;  set lr 3.1                  ;# R ladder unit
set wrb 0.35; set lrb 5.0                 ;# Rb ladder unit
set lrn 37.5;  set nrn 4                 ;# Rn2a..Rn2d, w=0.35, in series
set nwm 2.5                               ;# n-well margin around the PMOS row
set gap 0.3                               ;# between rings that do not share a strip

# ladders, left to right: top net, bottom net of each body (vss vss: dummy, both ends on the ring);
# each segment symmetric about the centre body, fixed and switched segments alternating
set order {
    {vss vss} {rs f1} {f8 n1} {f2 f1} {vss n4} {f2 f3} {n3m n1} {f8 n1} {n3 n4} {f4 f3} {vss n4}
    {n3 n2}
    {vss n4} {f4 f5} {n3 n4} {f8 n1} {n3m n2} {f6 f5} {vss n4} {f6 f7} {f8 n1} {f8 f7} {vss vss}
}
set ttrack {f2 1 f4 1 f6 1 n3m 2 n3 3 f8 4 rs 5}
set btrack {f1 1 f3 1 f5 1 f7 1 n1 2 n2 3 n4 4}
# trim switches, left to right: gate pin, net of even strips, net of odd strips
set switches {{trim3 n2 n1} {trim2 n3 n2} {trim1 n4 n3} {trim0 vss n4}}
# the Rb ladder and its switches: the same, b before each net (rs becomes rn)
proc bnet {n} { expr {$n eq "vss" ? "vss" : ($n eq "rs" ? "rn" : "b$n")} }
set orderb {}; foreach b $order { lappend orderb [list [bnet [lindex $b 0]] [bnet [lindex $b 1]]] }
set ttrackb {}; foreach {n k} $ttrack { lappend ttrackb [bnet $n] $k }
set btrackb {}; foreach {n k} $btrack { lappend btrackb [bnet $n] $k }
set switchesb {}; foreach s $switches { lappend switchesb [list [lindex $s 0] [bnet [lindex $s 1]] [bnet [lindex $s 2]]] }
# channel under the PMOS row, bottom to top
set channel {ng ncg ndg pcg pg}

# drawing procs (um)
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
proc tap1 {x y} { mc $x $y; v1 $x $y }
proc tap3 {x y} { mc $x $y; v1 $x $y; v2 $x $y }
# metal3 from a point on metal1 to a point on metal2
proc m3 {x y1 y2} { v12 $x $y1; vw metal3 $x $y1 $y2 0.34; v2 $x $y2 }
proc place {inst x y} {
    select cell $inst
    set b [box values]
    set w [expr {[lindex $b 2] - [lindex $b 0]}]
    set h [expr {[lindex $b 3] - [lindex $b 1]}]
    move to [expr {round($x * 200 - $w / 2.0)}]i [expr {round($y * 200 - $h / 2.0)}]i
}
proc pin {name index layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
proc tag {name layer x y} {
    set a [expr {round(200 * $x)}]; set b [expr {round(200 * $y)}]
    box values ${a}i ${b}i ${a}i ${b}i
    label $name c $layer
}

# MOS rows of the kit's generator. Its geometry: strips at a pitch of l + 0.29; the ring w/2 + 0.87
# (NMOS) or 0.915 (PMOS) above and below the centre with gate contacts on both sides, 0.715 or 0.74
# with one, and nf * pitch / 2 + 0.655 to the sides; one row of contacts shifts the diffusion 0.155 or
# 0.18 away from it; the contacts' centre is 0.275 or 0.32 off the diffusion
proc dim {type w l nf topc botc} {
    set p [string match p* $type]
    list [expr {$nf * ($l + 0.29) / 2 + 0.655}] \
        [expr {$w / 2 + ($topc && $botc ? ($p ? 0.915 : 0.87) : ($p ? 0.74 : 0.715))}]
}
proc mos {inst type cx cy w l nf {topc 1} {botc 0}} {
    set p [string match p* $type]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $inst w $w l $l nf $nf guard 1 topc $topc botc $botc
    place $inst $cx $cy
    set s [expr {$topc && $botc ? 0 : ($topc ? -1 : 1) * ($p ? 0.18 : 0.155)}]
    set o [expr {$p ? 0.32 : 0.275}]
    foreach {hx hy} [dim $type $w $l $nf $topc $botc] break
    set ::G($inst) [dict create cx $cx cy $cy nf $nf pitch [expr {$l + 0.29}] hx $hx hy $hy \
        dt [expr {$cy + $w / 2 + $s}] db [expr {$cy - $w / 2 + $s}] \
        pt [expr {$cy + $w / 2 + $s + $o}] pb [expr {$cy - $w / 2 + $s - $o}]]
}
proc g {inst key} { dict get $::G($inst) $key }
proc kx {inst k} { expr {[g $inst cx] + ($k - [g $inst nf] / 2.0) * [g $inst pitch]} }
proc x1 {inst} { expr {[g $inst cx] - [g $inst hx]} }
proc x2 {inst} { expr {[g $inst cx] + [g $inst hx]} }
proc y2 {inst} { expr {[g $inst cy] + [g $inst hy]} }
# devices in a row from x, their rings' bottoms at y0 and gap apart, joined in li; dir 1 or -1
proc row {y0 x dir items} {
    set prev ""
    foreach it $items {
        foreach {inst type w l nf} $it break
        foreach {hx hy} [dim $type $w $l $nf 1 0] break
        set cx [expr {$x + $dir * $hx}]
        mos $inst $type $cx [expr {$y0 + $hy}] $w $l $nf
        if {$prev ne ""} { hw locali [expr {$y0 + 0.3}] [expr {$x - $dir * ($::gap + 0.1)}] [expr {$x + $dir * 0.1}] 0.17 }
        set x [expr {$cx + $dir * ($hx + $::gap)}]
        set prev $inst
    }
    return [expr {$x - $dir * $::gap}]
}
# gate bar over the contacts between strips k1 and k2, top (t) or bottom (b)
proc gbar {inst side {k1 0} {k2 -1}} {
    if {$k2 < 0} { set k2 [g $inst nf] }
    set y [g $inst p$side]
    r metal1 [expr {[kx $inst $k1] + 0.165}] [expr {$y - 0.115}] [expr {[kx $inst $k2] - 0.165}] [expr {$y + 0.115}]
}
proc sdown {inst k y} { vw metal1 [kx $inst $k] $y [expr {[g $inst db] + 0.1}] 0.23 }
proc sring {inst k} {
    set x [kx $inst $k]
    r locali [expr {$x - 0.085}] [expr {[g $inst cy] - [g $inst hy] + 0.1}] [expr {$x + 0.085}] [expr {[g $inst db] + 0.05}]
}
# vias on strips k0, k0 + 2, ... and a metal2 line at y across them, from x1 to x2
proc sline {inst k0 y {x1 ""} {x2 ""} {wd 0.3}} {
    set nf [g $inst nf]
    set a [kx $inst $k0]
    set b [kx $inst [expr {$nf - ($nf - $k0) % 2}]]
    if {$x1 ne ""} { set a [expr {min($a, $x1)}]; set b [expr {max($b, $x1)}] }
    if {$x2 ne ""} { set a [expr {min($a, $x2)}]; set b [expr {max($b, $x2)}] }
    hw metal2 $y $a $b $wd
    for {set k $k0} {$k <= $nf} {incr k 2} { v1 [kx $inst $k] $y }
}
set rh 0.17

# switch rows on the trim tracks; each ring row tied to the vss line under it
set ytrim {0.6 1.3 2.0 2.7}
set yrb 3.3
set xB 10.5
set x0 43.5
set ys [expr {$yrb + $wsw / 2 + 0.87}]
set ysb [expr {$yrb + $wsb / 2 + 0.87}]
proc switchrow {pre xc yc w nf sw da dtap} {
    set hx [expr {$nf * 0.48 / 2 + 0.655}]
    set n [llength $sw]
    set ya [expr {$yc - 1.5}]
    set yb [expr {$yc + 1.5}]
    set yg [expr {$w / 2 + 0.275}]
    for {set i 0} {$i < $n} {incr i} {
        foreach {gate na nb} [lindex $sw $i] break
        set xs [expr {$xc + ($i - ($n - 1) / 2.0) * (2 * $hx - $::rh)}]
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 x$pre$i w $w l 0.15 nf $nf guard 1
        place x$pre$i $xs $yc
        set xa [expr {$xs - $nf * 0.24}]
        set xb [expr {$xs + $nf * 0.24}]
        hw metal2 $ya [expr {min($xa, $xs - $da - 0.19)}] $xb 0.4
        hw metal2 $yb $xa [expr {max($xb, $xs + $da + 0.19)}] 0.4
        for {set k 0} {$k <= $nf} {incr k} { v1 [expr {$xa + $k * 0.48}] [expr {$k % 2 == 0 ? $ya : $yb}] }
        # gate contacts alternate top and bottom: two bars joined on the left, down to the trim track
        set xe [expr {$xs - $hx + 0.21}]
        foreach s {1 -1} {
            r metal1 [expr {$xe - 0.115}] [expr {$yc + $s * ($yg - 0.115)}] [expr {$xb - 0.125}] [expr {$yc + $s * ($yg + 0.115)}]
        }
        vw metal1 $xe [expr {$yc - $yg - 0.115}] [expr {$yc + $yg + 0.115}] 0.23
        set k [string index $gate end]
        set yt [lindex $::ytrim $k]
        vw metal1 $xs [expr {$yt - 0.16}] [expr {$yc - $yg + 0.1}] 0.3
        v1 $xs $yt
        lappend ::trim($k) $xs
        foreach net [list $na $nb] y [list $ya $yb] dx [list [expr {-$da}] $da] {
            if {$net eq "vss"} {
                tap1 [expr {$xs + $hx - 0.085}] $y
                hw metal2 $y $xb [expr {$xs + $hx}] 0.4
                continue
            }
            set x [expr {$xs + $dx}]
            v2 $x $y
            lappend ::drop($net) $x $y
        }
    }
    tap1 [expr {$xc - ($n - 1) / 2.0 * (2 * $hx - $::rh) + $dtap}] [expr {$::yrb + 0.085}]
}
switchrow s $x0 $ys $wsw $nfsw $switches 1.9 2.0
switchrow b $xB $ysb $wsb $nfsb $switchesb 0.5 -0.7

# ladders: one array of equal units each, metal2 tracks above and below; returns its right ring strip
proc ladder {inst gen w l xc yc bodies tt bt} {
    set nr [llength $bodies]
    set pr [expr {$w + 0.48}]
    set hy [expr {$l / 2 + 2.73}]
    set ypad [expr {$l / 2 + 2.05}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$gen $inst w $w l $l nx $nr guard 1
    place $inst $xc $yc
    foreach {n k} $tt { set ::ty($n) [expr {$yc + $hy + 0.5 + ($k - 1) * 0.7}] }
    foreach {n k} $bt { set ::ty($n) [expr {$yc - $hy - 0.5 - ($k - 1) * 0.7}] }
    for {set i 0} {$i < $nr} {incr i} {
        set x [expr {$xc + ($i - ($nr - 1) / 2.0) * $pr}]
        foreach net [lindex $bodies $i] s {1 -1} {
            if {$net eq "vss"} {
                set h [expr {min(0.3, $w / 2)}]
                r locali [expr {$x - $h}] [expr {$yc + $s * ($ypad - 0.1)}] [expr {$x + $h}] [expr {$yc + $s * ($hy - 0.1)}]
            } else {
                vw metal1 $x [expr {$yc + $s * ($ypad - 0.2)}] [expr {$::ty($net) + $s * 0.15}]
                v1 $x $::ty($net)
                lappend ::reach($net) $x
            }
        }
    }
    return [expr {$xc + $nr * $pr / 2 + 0.41 - 0.085}]
}
set lhy [expr {$lr / 2 + 2.73}]
set yl [expr {$ys + $wsw / 2 + 0.87 + 0.55 + 2.1 + 0.5 + $lhy}]
set xvr [ladder xlad res_high_po_1p41 $wr $lr $x0 $yl $order $ttrack $btrack]
set lhyb [expr {$lrb / 2 + 2.73}]
set ylb [expr {$ysb + $wsb / 2 + 0.87 + 0.55 + 2.1 + 0.5 + $lhyb}]
set xvl [expr {2 * $xB - [ladder xladb res_high_po_0p35 $wrb $lrb $xB $ylb $orderb $ttrackb $btrackb]}]
foreach net [array names drop] {
    foreach {x y} $drop($net) {
        vw metal3 $x $y $ty($net) 0.34
        v2 $x $ty($net)
        lappend reach($net) $x
    }
}

# NMOS row: M2 units, M1, M2 units (a dummy at each end)
set hn [expr {$wn / 2 + 0.715}]
set ym [expr {$ty(rs) + 0.5 + $hn}]
set xm [expr {$x0 - 11.0}]
set nfg [expr {$nm2 / 2 * $nfu + 1}]
set ghx [expr {$nfg * ($ln + 0.29) / 2 + 0.655}]
set m1hx [expr {$nfu * ($ln + 0.29) / 2 + 0.655}]
set xgl [expr {$xm - $ghx - $m1hx + $rh}]
set xgr [expr {$xm + $ghx + $m1hx - $rh}]
mos xgl nfet_01v8 $xgl $ym $wn $ln $nfg
mos xm1 nfet_01v8 $xm $ym $wn $ln $nfu
mos xgr nfet_01v8 $xgr $ym $wn $ln $nfg
set yng [g xm1 pt]
set yyb [expr {$ym + 2.0}]
set yya [expr {$ym - 2.0}]
r metal1 [expr {[kx xgl 1] + 0.165}] [expr {$yng - 0.115}] [expr {[kx xgr [expr {$nfg - 1}]] - 0.165}] [expr {$yng + 0.115}]
for {set k 0} {$k <= $nfg} {incr k} {
    foreach d {xgl xgr} kk [list $k [expr {$nfg - $k}]] {
        if {$k == 0 || $k % 2 == 1} {
            sdown $d $kk [expr {$ty(rs) - 0.15}]
            v1 [kx $d $kk] $ty(rs)
            lappend reach(rs) [kx $d $kk]
        } else {
            v1 [kx $d $kk] $yyb
        }
    }
}
# dummies: gate to their outer strip (rs)
foreach d {xgl xgr} k0 [list 0 $nfg] k1 [list 1 [expr {$nfg - 1}]] {
    set a [kx $d $k0]
    set b [kx $d $k1]
    r metal1 [expr {min($a, $b) + 0.165}] [expr {$yng - 0.115}] [expr {max($a, $b) - 0.165}] [expr {$yng + 0.115}]
    set s [expr {$b > $a ? 1 : -1}]
    r metal1 [expr {$a - 0.115 * $s}] [expr {[g $d dt] - 0.1}] [expr {$a + 0.7 * $s}] [expr {$yng + 0.115}]
}
hw metal2 $yyb [kx xgl 2] [kx xgr [expr {$nfg - 2}]]
for {set k 0} {$k <= $nfu} {incr k 2} { sring xm1 $k }

# cascode row above it: Mnc1 over the left M2 units, Mnc2 over the right; the replica devices
# to the left, the follower and Mcp to the right
set yb0 [expr {$ym + $hn + $gap}]
mos xnc1 nfet_01v8_lvt $xgl [expr {$yb0 + $hn}] $wn $ln $nfu
mos xnc2 nfet_01v8_lvt $xgr [expr {$yb0 + $hn}] $wn $ln $nfu
set yc [g xnc1 cy]
set xl [row $yb0 [expr {[x1 xnc1] - $gap}] -1 [list \
    [list xcl nfet_01v8 $wcl $lcl 1] \
    [list xrs2 nfet_01v8 $wr2 $lr2 2] \
    [list xrs3 nfet_01v8_lvt $wr3 $lr3 1]]]
hw locali [expr {$yb0 + 0.3}] [expr {[x2 xcl] - 0.1}] [expr {[x1 xnc1] + 0.1}] 0.17
set xr [row $yb0 [expr {[x2 xnc2] + $gap}] 1 [list [list xnd2 nfet_01v8_lvt $wnd $lnd 1]]]
hw locali [expr {$yb0 + 0.3}] [expr {[x2 xnc2] - 0.1}] [expr {[x1 xnd2] + 0.1}] 0.17
# Mf in its own p-well (its body is pdg): a deep n-well with its n-well ring
foreach {hfx hfy} [dim nfet_01v8_lvt $wf $lf 1 1 0] break
set dnx1 [expr {$xr + 1.43 + 0.6}]
set dny1 [expr {$yb0 + 0.4 + 0.6}]
set xfc [expr {$dnx1 + 1.03 + 0.5 + $hfx}]
mos xf nfet_01v8_lvt $xfc [expr {$dny1 + 1.03 + 0.5 + $hfy}] $wf $lf 1
set dnx2 [expr {[x2 xf] + 0.5 + 1.03}]
set dny2 [expr {[y2 xf] + 0.5 + 1.03}]
box values [expr {round(200 * $dnx1)}]i [expr {round(200 * $dny1)}]i [expr {round(200 * $dnx2)}]i [expr {round(200 * $dny2)}]i
sky130::deep_nwell_draw
set xr [row $yb0 [expr {$dnx2 + 0.4 + 0.6}] 1 [list \
    [list xfs nfet_01v8 $wfs $lfs 1] \
    [list xcp nfet_01v8 $wcp $lcp 1] \
    [list xpdn nfet_01v8 $wpw $lpw 1]]]

# M row to cascode row rings, in li
foreach x [list [g xnc1 cx] [g xnc2 cx]] { vw locali $x [expr {$ym + $hn - 0.1}] [expr {$yb0 + 0.1}] 0.17 }
# ya, yb up to the cascodes' sources; Mnc1's drain (ng) down to the ng bar
set yns [expr {$yc - 2.0}]
m3 [kx xm1 1] $yya $yns
m3 $xgr $yyb $yns
sline xnc1 0 $yns [kx xm1 1]
sline xnc2 0 $yns
for {set k 1} {$k <= $nfu} {incr k 2} { sdown xnc1 $k $yng }
# Mnc2's drains (z2) to Mnd2's source
set yz2 [expr {$yc + 2.0}]
sline xnc2 1 $yz2 [kx xnd2 0]
v1 [kx xnd2 0] $yz2
# ncg: the cascodes' gate bar, out to Mcl's source and Mrs2/Mrn2's gates
set yncg [g xnc1 pt]
foreach d {xnc1 xnc2} { gbar $d t }
r metal1 [expr {[kx xrs2 1] - 0.15}] [expr {$yncg - 0.115}] [expr {[kx xnc2 $nfu] - 0.165}] [expr {$yncg + 0.115}]
r metal1 [expr {[kx xcl 0] - 0.3}] [expr {[g xcl dt] - 0.1}] [expr {[kx xcl 0] + 0.015}] $yncg
# Mcl: diode on its right strip, which joins Mnc1's drains on metal2
set a [kx xcl 1]
set yngl [expr {[g xcl cy] - 0.1}]
gbar xcl t
r metal1 [expr {$a - 0.2}] [expr {$yngl - 0.16}] [expr {$a + 0.16}] [expr {[g xcl pt] + 0.115}]
v1 $a $yngl
hw metal2 $yngl $a [kx xnc1 1]
v1 [kx xnc1 1] $yngl
# Mrs2, Mrn2 (strips ws rn ncg, gates ncg): Mrn2's drain to the gates; rn down to the Rb ladder
gbar xrs2 t
vw metal1 [kx xrs2 1] [g xrs2 pt] $yncg
set y [expr {[g xrs2 cy] - 0.5}]
set b [kx xrs2 2]
v1 $b $y
r metal2 [expr {$b - 0.16}] [expr {$y - 0.15}] [expr {$b + 0.16}] [g xrs2 pt]
r metal2 [expr {$b - 0.6}] [expr {[g xrs2 pt] - 0.16}] [expr {$b + 0.16}] [expr {[g xrs2 pt] + 0.16}]
v1 [expr {$b - 0.44}] [g xrs2 pt]
sdown xrs2 1 [expr {$ty(rn) - 0.15}]
v1 [kx xrs2 1] $ty(rn)
lappend reach(rn) [kx xrs2 1]
# ws: Mrs3's right strip to Mrs2's left
set yws [expr {[g xrs2 db] + 0.5}]
v1 [kx xrs3 1] $yws
v1 [kx xrs2 0] $yws
hw metal2 $yws [kx xrs3 1] [kx xrs2 0]
# sources to the rings
sring xcp 0
sring xfs 1
foreach track [array names reach] {
    set xs [lsort -real $reach($track)]
    hw metal2 $ty($track) [expr {[lindex $xs 0] - 0.19}] [expr {[lindex $xs end] + 0.19}] 0.38
}

# PMOS row over the channel, all in one n-well
set ynw [expr {max([y2 xnc1], $dny2 + 0.4) + 0.6}]
set k 0
foreach n $channel { set cy($n) [expr {$ynw + 0.5 + 0.7 * $k}]; incr k }
set yp0 [expr {$cy([lindex $channel end]) + 0.55}]
set xp [expr {0.5 + $nwm}]
set xp [row $yp0 $xp 1 [list \
    [list xq2 pfet_01v8_lvt $wq2 $lq2 $nfq2] \
    [list xpc2 pfet_01v8_lvt $wpc $lpc $nfpc]]]
# the middle column: replica (Mrqa, Mrqb: strips vdd mq ndg), mirror, Mrp1
foreach {hmx hrq} [dim pfet_01v8_lvt $wm $lm 2 1 0] break
set xmc [expr {$xp + $gap + $hmx}]
mos xrq pfet_01v8_lvt $xmc [expr {$yp0 + $hrq}] $wm $lm 2
set ymi [expr {$yp0 + 2 * $hrq - $rh + $wm + 1.505}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xmir w $wm l $lm nf 2 m 2 guard 1
place xmir $xmc $ymi
mos xq1 pfet_01v8_lvt $xmc [expr {$ymi + $wm + 1.505 + $gap + $wq1 / 2 + 0.915}] $wq1 $lq1 1 1 1
vw locali [expr {$xmc - 2.0}] [expr {$ymi + $wm + 1.505 - 0.1}] [expr {$ymi + $wm + 1.505 + $gap + 0.1}] 0.17
hw locali [expr {$yp0 + 0.3}] [expr {$xp - 0.1}] [expr {$xp + $gap + 0.1}] 0.17
set xp [row $yp0 [expr {$xmc + $hmx + $gap}] 1 [list \
    [list xpc1 pfet_01v8_lvt $wpc $lpc $nfpc] \
    [list xpd pfet_01v8_lvt $wpd $lpd 1] \
    [list xpdp pfet_01v8 $wpw $lpw 1]]]
hw locali [expr {$yp0 + 0.3}] [expr {$xmc + $hmx - 0.1}] [expr {$xmc + $hmx + $gap + 0.1}] 0.17
set yp [g xpc1 cy]
set ytop [expr {[y2 xpc1] + $nwm}]
r nwell [expr {[x1 xq2] - $nwm}] $ynw [expr {$xp + $nwm}] $ytop

# mirror rows: bottom xb vdd xa, top xa vdd xb (Mp2a, Mp1a below; Mp1b, Mp2b above)
set pm [expr {$lm + 0.29}]
set ro [expr {$wm / 2 + 0.59}]
set yrt [expr {$ymi + $ro}]
set yrl [expr {$ymi - $ro}]
set dl [expr {$wm / 2 - 0.8}]
r metal1 [expr {$xmc - $pm + 0.165}] [expr {$ymi - 0.385}] [expr {$xmc + $pm - 0.165}] [expr {$ymi + 0.385}]
v1 [expr {$xmc - $pm / 2}] $ymi
v1 [expr {$xmc - $pm}] [expr {$yrt - $dl}]
v1 [expr {$xmc + $pm}] [expr {$yrt + $dl}]
v1 [expr {$xmc - $pm}] [expr {$yrl - $dl}]
v1 [expr {$xmc + $pm}] [expr {$yrl - $dl}]
v12 $xmc $yrt
v12 $xmc $yrl
# xa to Mpc1's sources (right), xb to Mpc2's (left), pg through Mpc2's drains
sline xpc1 0 [expr {$yrt - $dl}] [expr {$xmc - $pm}]
sline xpc1 0 [expr {$yrl - $dl}] [expr {$xmc + $pm}]
sline xpc2 0 [expr {$yrt + $dl}] [expr {$xmc + $pm}]
sline xpc2 0 [expr {$yrl - $dl}] [expr {$xmc - $pm}]
sline xpc2 1 $ymi [expr {$xmc - $pm / 2}]
# the mirror's lower gates to the replica's
set a [expr {$yrl - $wm / 2 - 0.32}]
r metal1 [expr {$xmc - $pm + 0.165}] [expr {$a - 0.115}] [expr {$xmc + $pm - 0.165}] [expr {$a + 0.115}]
gbar xrq t
foreach x [list [expr {$xmc - $pm / 2}] [expr {$xmc + $pm / 2}]] { vw metal1 $x [g xrq pt] $a }
sring xrq 0
sdown xrq 2 [expr {$cy(ndg) - 0.15}]
v1 [kx xrq 2] $cy(ndg)
# z1: Mpc1's drains to Mpd1's source; Mpd1's drain (ng), Mpc2's (pg), Mrp2's (pcg) down to the channel
set yz1 [expr {$yp - $wpc / 4}]
sline xpc1 1 $yz1 [kx xpd 0]
v1 [kx xpd 0] $yz1
sdown xpd 1 [expr {$cy(ng) - 0.15}]
v1 [kx xpd 1] $cy(ng)
for {set k 1} {$k <= $nfpc} {incr k 2} { sdown xpc2 $k [expr {$cy(pg) - 0.15}]; v1 [kx xpc2 $k] $cy(pg) }
for {set k 1} {$k <= $nfq2} {incr k 2} { sdown xq2 $k [expr {$cy(pcg) - 0.15}]; v1 [kx xq2 $k] $cy(pcg) }
# power-down pull-up: drain to the pg track, source to its ring (vdd)
sdown xpdp 0 [expr {$cy(pg) - 0.15}]
v1 [kx xpdp 0] $cy(pg)
sring xpdp 1
gbar xpdp t
# pcg: gate bars and a line over the row; Mrp2 a diode; rp from Mrp1 to Mrp2's sources
set ypcg [expr {[y2 xpc1] + 0.6}]
foreach d {xq2 xpc2 xpc1} {
    gbar $d t
    vw metal1 [g $d cx] [expr {[g $d pt] - 0.1}] $ypcg
    v1 [g $d cx] $ypcg
}
gbar xq1 t
vw metal1 [expr {[g xq1 cx] - 1.5}] [g xq1 pt] $ypcg
v1 [expr {[g xq1 cx] - 1.5}] $ypcg
set xpl [expr {[x1 xq2] - 0.6}]
hw metal2 $ypcg $xpl [g xpc1 cx]
m3 $xpl $ypcg $cy(pcg)
lappend creach(pcg) $xpl
set yrp [expr {[g xq1 cy]}]
sline xq2 0 $yrp [kx xq1 1]
v1 [kx xq1 1] $yrp
v1 [kx xq1 0] [expr {$yrp + 0.9}]
vw metal1 [kx xq1 0] $yrp [expr {$yrp + 0.9}] 0.23
hw metal2 [expr {$yrp + 0.9}] [kx xq1 0] $xmc
v2 $xmc [expr {$yrp + 0.9}]

# vdd: mirror sources and the n-well rings on one metal3 line, up to the pin
vw metal3 $xmc [expr {$yrl - 0.2}] [expr {$ytop - 0.2}] 0.34
tap3 $xmc [expr {$ymi + $wm + 1.505 - 0.085}]
tap3 $xmc [expr {[y2 xq1] - 0.085}]

# channel: metal3 drops from the devices below to their tracks
proc drop {net x y} { m3 $x $y $::cy($net); lappend ::creach($net) $x }
foreach {net x} [list ng [kx xpd 1] ndg [kx xrq 2] pg [kx xpc2 1] pg [kx xpc2 $nfpc] pg [kx xpdp 0] pcg [kx xq2 1]] { lappend creach($net) $x }
drop ng [kx xnc1 1] [expr {$yc + 1.5}]
gbar xcp t
drop ng [g xcp cx] [g xcp pt]
drop ncg [expr {[kx xnc2 $nfu] - 0.5}] $yncg
gbar xfs t
drop ncg [g xfs cx] [g xfs pt]
gbar xnd2 t
drop ndg [g xnd2 cx] [g xnd2 pt]
drop pg [kx xnd2 1] [expr {$yc + 1.0}]
gbar xf t
drop pcg [g xf cx] [g xf pt]
gbar xrs3 t
drop ndg [g xrs3 cx] [g xrs3 pt]
drop pcg [kx xrs3 0] [g xrs3 cy]
# power-down pull-down: drain up to the ng track, source to its ring (vss)
drop ng [kx xpdn 0] [g xpdn cy]
sring xpdn 1
gbar xpdn t

# Mf: drain to vdd (the deep n-well's ring), source and p-well (pdg) to Mfs's drain and Mpd1's gate
set yf [g xf cy]
v1 [kx xf 0] $yf
hw metal2 $yf [expr {$dnx1 - 0.03}] [kx xf 0]
tap1 [expr {$dnx1 - 0.03}] $yf
sring xf 1
set ypd [expr {[g xf db] + 0.3}]
set yfs [g xfs cy]
v1 [kx xf 1] $ypd
hw metal2 $ypd [kx xf 1] [kx xfs 0]
vw metal2 [kx xfs 0] $yfs $ypd
v1 [kx xfs 0] $yfs
set ypdg [g xpd pt]
gbar xpd t
v1 [g xpd cx] $ypdg
set xpdg [expr {[x2 xpd] + 0.8}]
hw metal2 $ypdg [g xpd cx] $xpdg
hw metal2 $yfs [kx xfs 0] $xpdg
v2 $xpdg $yfs
vw metal3 $xpdg $yfs $ypdg 0.34
v2 $xpdg $ypdg
# the deep n-well's ring to vdd, through the PMOS row's n-well above
vw locali [expr {($dnx1 + $dnx2) / 2}] [expr {$dny2 + 0.03}] [expr {$yp0 + 0.1}] 0.17
r nwell [expr {$dnx1 - 0.4}] [expr {$dny2 + 0.4 - 1.43}] [expr {$dnx2 + 0.4}] $ynw

foreach net $channel {
    set xs [lsort -real $creach($net)]
    hw metal2 $cy($net) [expr {[lindex $xs 0] - 0.19}] [expr {[lindex $xs end] + 0.19}] 0.38
}

# Rn2: four bodies in series in one array at the right side, both ends up (ndg, ncg) to the channel
set hrn [expr {$lrn / 2 + 2.73}]
set xrn [expr {max([x2 xpdn], $xvr + 0.17) + 0.5 + $nrn * ($wrb + 0.48) / 2 + 0.41}]
set yrn [expr {$ynw - 0.6 - $hrn}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrn w $wrb l $lrn nx $nrn guard 1
place xrn $xrn $yrn
set ypr [expr {$lrn / 2 + 1.0}]
for {set i 0} {$i < $nrn} {incr i} {
    set x [expr {$xrn + ($i - ($nrn - 1) / 2.0) * ($wrb + 0.48)}]
    # ends joined in pairs, alternately below and above
    if {$i < $nrn - 1} {
        set s [expr {$i % 2 == 0 ? -1 : 1}]
        r metal1 [expr {$x - 0.125}] [expr {$yrn + $s * ($ypr - 0.125)}] [expr {$x + $wrb + 0.48 + 0.125}] [expr {$yrn + $s * ($ypr + 0.125)}]
    }
}
foreach net {ndg ncg} x [list [expr {$xrn - ($nrn - 1) / 2.0 * ($wrb + 0.48)}] [expr {$xrn + ($nrn - 1) / 2.0 * ($wrb + 0.48)}]] {
    vw metal1 $x [expr {$yrn + $ypr}] [expr {$yrn + $hrn + 0.4}] 0.26
    m3 $x [expr {$yrn + $hrn + 0.4}] $cy($net)
    hw metal2 $cy($net) [lindex [lsort -real $creach($net)] end] [expr {$x + 0.19}] 0.38
}
set ysr [expr {$yrn - $hrn + 0.085}]
tap1 [expr {$xrn}] $ysr
hw metal2 $ysr $xvr $xrn 0.3
v2 $xvr $ysr

# vss: the switch rings' line along the bottom, metal3 up both sides to the other rings
set yv [expr {$yrb + 0.085}]
hw metal2 $yv $xvl $xvr 0.3
v2 $xvl $yv
v2 $xvr $yv
tap3 $xvl $ylb
tap3 $xvr $yl
vw metal3 $xvl $yv $ylb 0.34
set y [expr {$yb0 + 0.6}]
tap1 [expr {[x2 xcp] - 0.085}] $y
tap1 [expr {[x2 xnd2] - 0.085}] $y
hw metal2 $y [expr {[x2 xnd2] - 0.085}] [expr {max([x2 xcp] - 0.085, $xvr)}] 0.3
v2 $xvr $y
vw metal3 $xvr $yv [expr {max($y, $ysr)}] 0.34

# ports, in the order of the subcircuit
pin vdd 1 metal3 [expr {$xmc - 0.17}] [expr {$ytop - 0.6}] [expr {$xmc + 0.17}] [expr {$ytop - 0.2}]
pin vss 2 metal3 [expr {$xvr - 0.17}] [expr {$yl - 1.0}] [expr {$xvr + 0.17}] [expr {$yl + 1.0}]
foreach k {0 1 2 3} {
    set xs [lsort -real $trim($k)]
    set y [lindex $ytrim $k]
    pin trim$k [expr {3 + $k}] metal2 [expr {[lindex $xs 0] - 0.19}] [expr {$y - 0.19}] [expr {[lindex $xs end] + 0.19}] [expr {$y + 0.19}]
}
pin pg 7 metal2 [expr {[kx xpc2 1] + 0.3}] [expr {$cy(pg) - 0.19}] [expr {[kx xpc2 1] + 1.3}] [expr {$cy(pg) + 0.19}]
pin icopy 8 metal1 [expr {[kx xcp 1] - 0.115}] [expr {[g xcp cy] - 0.5}] [expr {[kx xcp 1] + 0.115}] [expr {[g xcp cy] + 0.5}]
pin pdi 9 metal1 [expr {[g xpdn cx] - 0.2}] [expr {[g xpdn pt] - 0.115}] [expr {[g xpdn cx] + 0.2}] [expr {[g xpdn pt] + 0.115}]
pin pdib 10 metal1 [expr {[g xpdp cx] - 0.2}] [expr {[g xpdp pt] - 0.115}] [expr {[g xpdp cx] + 0.2}] [expr {[g xpdp pt] + 0.115}]

# inner nets named for the benches
foreach n {ng ncg pcg ndg} { tag $n metal2 [expr {[lindex [lsort -real $creach($n)] 0] + 0.3}] $cy($n) }

select top cell
gds write build/layout/pb_core.gds
quit -noprompt
