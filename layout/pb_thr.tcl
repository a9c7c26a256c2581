drc off
cellname rename (UNNAMED) pb_thr
load pb_thr

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {inst x y} {
    select cell $inst
    set b [box values]
    set w [expr {[lindex $b 2] - [lindex $b 0]}]
    set h [expr {[lindex $b 3] - [lindex $b 1]}]
    move to [expr {round($x * 200 - $w / 2.0)}]i [expr {round($y * 200 - $h / 2.0)}]i
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# placement: Md and Mo in one row, the resistor array above it, guard rings overlapping;
# offsets below are the generators' own geometry (bodies 0.83 um apart, diffusion strips 8.29 um)
set l 56.2
set hl [expr {$l / 2.0}]
set mx 34.5
set my 4.0
set ox $mx
set oy [expr {$my + 7.605}]

box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm w 5 l 8 nf 8 guard 1 botc 0
place xm $mx $my

# ten bodies, 0 and 9 dummies; rotated so that body b sits at y = oy + 3.735 - 0.83 b
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 xr w 0.35 l $l nx 10 guard 1
select cell xr
rotate 90
place xr $ox $oy

proc body_y {b} { return [expr {$::oy + 3.735 - 0.83 * $b}] }

# power-down cut left of the array, level with body 1; (px, py) is its n-well's centre, which lies
# 0.965 and 1.155 from the generator's origin
set px [expr {$ox - $hl - 7.4}]
set py [expr {[body_y 1] - 0.01}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8 xp w 1 l 0.5 nf 1 guard 1 topc 1 botc 0
place xp $px $py
proc cut_x {x} { return [expr {$::px - 0.965 + $x}] }
proc cut_y {y} { return [expr {$::py - 1.155 + $y}] }
set xl1 [expr {$ox - $hl - 2.05}]
set xl2 [expr {$ox - $hl + 0.055}]
set xr1 [expr {$ox + $hl - 0.055}]
set xr2 [expr {$ox + $hl + 2.05}]

# series string: rt at body 1 left, links alternate right and left, nd at body 8 left
foreach b {1 3 5 7} {
    rect metal1 $xr1 [expr {[body_y [expr {$b + 1}]] - 0.125}] $xr2 [expr {[body_y $b] + 0.125}]
}
foreach b {2 4 6} {
    rect metal1 $xl1 [expr {[body_y [expr {$b + 1}]] - 0.125}] $xl2 [expr {[body_y $b] + 0.125}]
}

# dummies: both ends to the guard ring (vss)
foreach {x1 x2} [list [expr {$ox - $hl - 2.08}] [expr {$ox - $hl + 0.08}] [expr {$ox + $hl - 0.08}] [expr {$ox + $hl + 2.08}]] {
    rect locali $x1 [expr {[body_y 0] - 0.175}] $x2 [expr {$oy + 4.56}]
    rect locali $x1 [expr {$oy - 4.56}] $x2 [expr {[body_y 9] + 0.175}]
}

# nd: string end to the gate bar, down the left side
set ynd [body_y 8]
set xnd [expr {$ox - $hl - 3.2}]
rect metal1 [expr {$xnd - 0.115}] [expr {$ynd - 0.125}] [expr {$xl1 + 0.5}] [expr {$ynd + 0.125}]
rect metal1 [expr {$xnd - 0.115}] [expr {$my + 2.505}] [expr {$xnd + 0.115}] [expr {$ynd + 0.125}]

# gate bar over the top poly contacts
rect metal1 [expr {$mx - 32.995}] [expr {$my + 2.505}] [expr {$mx + 32.995}] [expr {$my + 2.735}]

# diffusion strips k = 0..8 at x = mx - 33.16 + 8.29 k: sources even, Md drains 1 and 7, Mo drains 3 and 5
proc strip_x {k} { return [expr {$::mx - 33.16 + 8.29 * $k}] }
foreach k {0 2 4 6 8} {
    rect locali [expr {[strip_x $k] - 0.085}] [expr {$my - 3.1}] [expr {[strip_x $k] + 0.085}] [expr {$my - 2.6}]
}
foreach k {1 7} {
    rect metal1 [expr {[strip_x $k] - 0.115}] [expr {$my + 2.3}] [expr {[strip_x $k] + 0.115}] [expr {$my + 2.55}]
}
foreach k {3 5} {
    rect metal1 [expr {[strip_x $k] - 0.115}] [expr {$my - 3.1}] [expr {[strip_x $k] + 0.115}] [expr {$my - 2.6}]
}
rect metal1 [expr {[strip_x 3] - 0.115}] [expr {$my - 3.1}] [expr {[strip_x 5] + 0.115}] [expr {$my - 2.83}]

# ports, in the order of the subcircuit
set yvdd [body_y 1]
# rt: the cut's drain to the string's top
rect metal1 [cut_x 1.245] [expr {$yvdd - 0.125}] [expr {$xl1 + 0.5}] [expr {$yvdd + 0.125}]
# vdd: the cut's source and its n-well ring
rect mcon [cut_x -0.085] [expr {$yvdd - 0.085}] [cut_x 0.085] [expr {$yvdd + 0.085}]
rect metal1 [cut_x -0.145] [expr {$yvdd - 0.145}] [cut_x 0.685] [expr {$yvdd + 0.145}]
pin vdd 1 metal1 [cut_x -0.645] [expr {$yvdd - 0.25}] [cut_x -0.145] [expr {$yvdd + 0.25}]
rect mcon [expr {$mx + 16.0}] [expr {$my - 3.245}] [expr {$mx + 16.5}] [expr {$my - 3.015}]
pin vss 2 metal1 [expr {$mx + 16.0}] [expr {$my - 3.9}] [expr {$mx + 16.5}] [expr {$my - 3.015}]
pin ithr 3 metal1 [expr {$mx - 0.25}] [expr {$my - 3.9}] [expr {$mx + 0.25}] [expr {$my - 2.83}]
rect metal1 [cut_x 0.735] [cut_y 1.68] [cut_x 1.195] [cut_y 2.9]
pin pdi 4 metal1 [cut_x 0.735] [cut_y 2.5] [cut_x 1.195] [cut_y 2.9]

# inner nets named for the benches: nd, and the string's nodes for the rails check
box values [expr {$xnd - 0.115}]um [expr {$my + 4.0}]um [expr {$xnd + 0.115}]um [expr {$my + 4.5}]um
label nd c metal1
box values [expr {$xl1 - 0.5}]um [expr {$yvdd - 0.1}]um [expr {$xl1 - 0.3}]um [expr {$yvdd + 0.1}]um
label rt c metal1
foreach b {1 2 3 4 5 6 7} {
    set xc [expr {$b % 2 ? ($xr1 + $xr2) / 2.0 : ($xl1 + $xl2) / 2.0}]
    set yc [expr {([body_y $b] + [body_y [expr {$b + 1}]]) / 2.0}]
    box values [expr {$xc - 0.1}]um [expr {$yc - 0.1}]um [expr {$xc + 0.1}]um [expr {$yc + 0.1}]um
    label r$b c metal1
}

select top cell
gds write build/layout/pb_thr.gds
quit -noprompt
