set block ossel_bias
source [file join [file dirname [info script]] common.tcl]
load ossel_bias -silent
units microns
drc off

# vias as 0.26 um squares centred on a point
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {rect via2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]}

# channels: a horizontal Metal2 track a net, drawn at the end over every point that joins it
proc track {chan net y} {set ::ty($chan,$net) $y}
proc join {chan net x} {lappend ::tx($chan,$net) $x}
proc tracks {} {
    foreach key [array names ::tx] {
        set y $::ty($key)
        set xs [lsort -real $::tx($key)]
        set e [expr {[lindex $xs end] - [lindex $xs 0] < 0.2 ? 0.3 : 0.2}]
        rect m2 [expr {[lindex $xs 0] - $e}] [expr {$y - 0.15}] [expr {[lindex $xs end] + $e}] [expr {$y + 0.15}]
    }
}

# a Metal3 riser joining a net's tracks in several channels at x
proc riser {net x args} {
    set ys {}
    foreach c $args {
        set y $::ty($c,$net)
        lappend ys $y
        join $c $net $x
        via2 $x $y
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
}

# a Metal3 riser from a channel's track to a point that has its own via2
proc riseto {chan net x y} {
    set yt $::ty($chan,$net)
    join $chan $net $x
    via2 $x $yt
    via2 $x $y
    rect m3 [expr {$x - 0.15}] [expr {min($y, $yt) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $yt) + 0.15}]
}

# an M1 stub from (x, y1) to a channel's track, with its via1
proc stub {chan net x y1} {
    set y $::ty($chan,$net)
    rect m1 [expr {$x - 0.13}] [expr {min($y, $y1) - 0.15}] [expr {$x + 0.13}] [expr {max($y, $y1)}]
    via1 $x $y
    join $chan $net $x
}

# mos: drawn by the kit's generator at x with its diffusion bottom at y; nets names each source/drain stripe from left to right
# (VDD stripes of a pmos run up to the rail); gate strap joined to a track at x + gdx, or
# "diode" to bridge the strap to every stripe of the net given in dnet
proc mos {kind cell x y w l nf nets chan gchan gnet {gdx 0} {dnet ""}} {
    if {$w < 0.3} {set p [expr {$l + 0.44}]} else {set p [expr {$l + 0.38}]}
    if {$kind == "p"} {
        set y [expr {$y + $w / 2.0 - 0.095}]
    } elseif {$w < 0.3} {
        set y [expr {$y + 0.25}]
    } else {
        set y [expr {$y + $w / 2.0 + 0.095}]
    }
    if {$kind == "n"} {
        if {$w < 0.3} {
            set sb [expr {$y - 0.18}]; set st [expr {$y - 0.02}]
            set gb [expr {$y + 0.125}]; set gt [expr {$y + 0.285}]
        } else {
            set db [expr {$y - $w / 2.0 - 0.095}]; set dt [expr {$y + $w / 2.0 - 0.095}]
            set sb [expr {$db + 0.07}]; set st [expr {$dt - 0.07}]
            set gb [expr {$dt + 0.14}]; set gt [expr {$dt + 0.30}]
        }
    } else {
        set db [expr {$y - $w / 2.0 + 0.095}]; set dt [expr {$y + $w / 2.0 + 0.095}]
        set sb [expr {$db + 0.07}]; set st [expr {$dt - 0.07}]
        set gb [expr {$db - 0.30}]; set gt [expr {$db - 0.14}]
    }
    place $cell $x $y
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x + ($k - $nf / 2.0) * $p}]
        set net [lindex $nets $k]
        if {$net == "-"} continue
        if {$kind == "n"} {
            stub $chan $net $xk $sb
        } elseif {$net == "VDD"} {
            rect m1 [expr {$xk - 0.13}] $st [expr {$xk + 0.13}] $::yvdd
        } else {
            stub $chan $net $xk $st
        }
        if {$net == $dnet} {
            if {$kind == "n"} {
                rect m1 [expr {$xk - 0.13}] $st [expr {$xk + 0.13}] $gt
            } else {
                rect m1 [expr {$xk - 0.13}] $gb [expr {$xk + 0.13}] $sb
            }
        }
    }
    if {$gnet != ""} {
        if {$kind == "n"} {stub $gchan $gnet [expr {$x + $gdx}] $gt} else {stub $gchan $gnet [expr {$x + $gdx}] $gb}
    }
}

proc ntap {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint nsc
    box grow c 0.07
    paint nsd
}

# devices, one cell each kind
set ng {guard 0 doports 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}
set pg {guard 0 doports 0 topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0}
proc nmos {name w l nf} {
    device $name sg13_lv_nmos [dict merge $::ng [list w $w l $l nf $nf]]
}
proc pmos {name w l nf} {
    device $name sg13_lv_pmos [dict merge $::pg [list w $w l $l nf $nf]]
}
proc bar {name l} {
    device $name rppd [list w 1 l $l bar 0 guard 0 doports 0]
}
nmos ossel_bias_rep 2 0.13 16
nmos ossel_bias_pair 10 0.13 4
nmos ossel_bias_ref 10 0.13 1
nmos ossel_bias_cell 2 0.13 4
nmos ossel_bias_stack 8 1 1
nmos ossel_bias_sw3 3 0.13 1
nmos ossel_bias_sw6 6 0.13 1
nmos ossel_bias_sw0 6 0.13 2
nmos ossel_bias_sink 0.15 20 1
nmos ossel_bias_pulldown 0.15 1 1
# the generator's gate pad on a narrow device comes within 0.145 um of the contact pads: cut it back
foreach {name l} {ossel_bias_sink 20 ossel_bias_pulldown 1} {
    load $name -silent
    set e [expr {$l / 2.0 - 0.02}]
    box values -[expr {$e + 1.0}] 0.1 -$e 0.3
    erase m1
    box values $e 0.1 [expr {$e + 1.0}] 0.3
    erase m1
    save $name
}
load ossel_bias -silent
nmos ossel_bias_inject 1 0.5 1
nmos ossel_bias_ninv 0.5 0.13 1
pmos ossel_bias_pmirror 4 2 2
pmos ossel_bias_pwide 8 2 2
pmos ossel_bias_pinv 1 0.13 1
bar ossel_bias_unit 12
bar ossel_bias_rbase 50.5
bar ossel_bias_rc 95
bar ossel_bias_rref 45
device ossel_bias_cvb cap_cmim {w 25 l 25 doports 0}
units microns

# floor plan, bottom to top
set width 127.0
set yvss 2.0
set ybar0 3.3
set ylad 23.0
set yr 23.0
set ysw 33.4
set yn 46.6
set yp 54.6
set yvdd 70.6

# channel R (analog row), between the bars and the row
set y 15.6
foreach net {ns src VSS w uc dd u n1 pg VB} {track R $net $y; set y [expr {$y + 0.6}]}
# channel D: ladder taps and switches on the left, the analog row's gates on the right
foreach {net y} {VSS 30.0 a0 30.6 a1 31.2 a2 31.8 a3 32.4 n1 34.0 u 34.6} {track D $net $y}
# channel C: switch gates below, nmos sources and drains above
set y 40.4
foreach net {g0 g1 g2 g3 VSS snb sn n1 pg} {track C $net $y; set y [expr {$y + 0.6}]}
# channel B: nmos gates below, pmos gates above
set y 48.6
foreach net {VDD sn snb TRIM0 TRIM1 TRIM2 TRIM3 dd pg} {track B $net $y; set y [expr {$y + 0.6}]}
# channel A: pmos drains
set y 63.4
foreach net {pg n1 VB u snb dd sn g3 g2 g1 g0} {track A $net $y; set y [expr {$y + 0.6}]}

# long bars, horizontal: rc in rows 0 to 3; rref3 | rref2 in row 4; rbase | rref1 in row 5
proc hbar {cell l x1 row} {
    set yc [expr {$::ybar0 + 2.2 * $row}]
    place $cell [expr {$x1 + $l / 2.0}] $yc 90
    # head centres
    return [list [expr {$x1 - 0.24}] [expr {$x1 + $l + 0.24}] $yc]
}
proc head {x y} {rect m1 [expr {$x - 0.145}] [expr {$y - 0.48}] [expr {$x + 0.145}] [expr {$y + 0.48}]}
proc vjump {x y1 y2} {rect m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2}
set rc {}
foreach row {0 1 2 3} {lappend rc [hbar ossel_bias_rc 95 1.4 $row]}
set r3 [hbar ossel_bias_rref 45 3.0 4]
set r2 [hbar ossel_bias_rref 45 55.5 4]
set r1 [hbar ossel_bias_rref 45 55.5 5]
set rb [hbar ossel_bias_rbase 50.5 3.0 5]

# rc: VSS right of row 0, serpentine up to w at the right of row 3
lassign [lindex $rc 0] xl xr yc0
vjump $xr 0 $yc0
foreach {row side} {0 l 1 r 2 l} {
    lassign [lindex $rc $row] xl xr y1
    set y2 [expr {$y1 + 2.2}]
    if {$side == "r"} {vjump $xr $y1 $y2} else {vjump $xl $y1 $y2}
}
lassign [lindex $rc 3] xl xr yc3
riseto R w $xr $yc3

# rref: ns left of row 5 right bar, nr1 at the right ends, nr2 joined in row 4, VSS at the left
lassign $r3 xl3 xr3 y4
lassign $r2 xl2 xr2 y4
lassign $r1 xl1 xr1 y5
vjump $xr2 $y4 $y5
rect m1 $xr3 [expr {$y4 - 0.2}] $xl2 [expr {$y4 + 0.2}]
rect m2 [expr {$xl3 - 0.15}] 0 [expr {$xl3 + 0.15}] $y4
riseto R ns $xl1 $y5

# ladder: a dummy, r3_0..r3_7, r2_0..r2_3, r1_0, r1_1, r0_0, a dummy; heads at top and bottom
set lpitch 2.0
set lx0 4.0
set ytop [expr {$ylad + 6.24}]
set ybot [expr {$ylad - 6.24}]
for {set j 0} {$j <= 16} {incr j} {
    set x [expr {$lx0 + $lpitch * $j}]
    place ossel_bias_unit $x $ylad
    set lx($j) $x
}
proc hjump {j1 j2 y} {rect m1 [expr {$::lx($j1) - 0.3}] [expr {$y - 0.2}] [expr {$::lx($j2) + 0.3}] [expr {$y + 0.2}]}
foreach {j side} {1 b 2 t 3 b 4 t 5 b 6 t 7 b 8 t 9 b 10 t 11 b 12 t 13 b 14 t} {
    if {$side == "t"} {hjump $j [expr {$j + 1}] $ytop} else {hjump $j [expr {$j + 1}] $ybot}
}
# taps to channel D
stub D a3 $lx(1) $ytop
stub D a2 [expr {($lx(8) + $lx(9)) / 2}] $ytop
stub D a1 [expr {($lx(12) + $lx(13)) / 2}] $ytop
stub D a0 [expr {($lx(14) + $lx(15)) / 2}] $ytop
# dummies and r0_0's foot to VSS: both dummy heads joined beside them, feet on a Metal2 bar
foreach {j dx} {0 -0.75 16 0.75} {
    set x [expr {$lx($j) + $dx}]
    rect m1 [expr {$lx($j) - 0.3}] [expr {$ytop - 0.2}] [expr {$lx($j) + 0.3}] [expr {$ytop + 0.2}]
    rect m1 [expr {$lx($j) - 0.3}] [expr {$ybot - 0.2}] [expr {$lx($j) + 0.3}] [expr {$ybot + 0.2}]
    rect m1 [expr {min($x, $lx($j)) - 0.13}] [expr {$ybot - 0.2}] [expr {max($x, $lx($j)) + 0.13}] [expr {$ytop + 0.2}]
}
set yfoot [expr {$ybot - 0.9}]
foreach j {0 15 16} {
    rect m2 [expr {$lx($j) - 0.15}] $yfoot [expr {$lx($j) + 0.15}] $ybot
}
rect m2 [expr {$lx(0) - 0.2}] [expr {$yfoot - 0.15}] [expr {$lx(16) + 1.6}] [expr {$yfoot + 0.15}]
set xvl [expr {$lx(16) + 1.4}]
rect m2 [expr {$xvl - 0.15}] 0 [expr {$xvl + 0.15}] $yfoot
stub D VSS [expr {$lx(16) + 0.75}] $ytop

# rbase: a3 at its left head, src at its right head
lassign $rb xbl xbr y5
riseto D a3 $xbl $y5
riseto R src $xbr $y5

# switches above the ladder, xs3 xs2 xs1 xs0
mos n ossel_bias_sw3 9.0 $ysw 3 0.13 1 {a3 a2} D C g3
mos n ossel_bias_sw3 11.5 $ysw 3 0.13 1 {a2 a1} D C g2
mos n ossel_bias_sw6 14.0 $ysw 6 0.13 1 {a1 a0} D C g1
mos n ossel_bias_sw0 17.0 $ysw 6 0.13 2 {VSS a0 VSS} D C g0

# analog row: the replica, the 1:8 pair in common centroid (xmn2 xmn1 xmn2), xmc, xms xmd xmd xms
set rnets {}
for {set k 0} {$k <= 16} {incr k} {if {$k % 2} {lappend rnets VB} else {lappend rnets src}}
mos n ossel_bias_rep 44.0 $yr 2 0.13 16 $rnets R "" "" 0 VB
foreach x {55.5 62.5} {mos n ossel_bias_pair $x $yr 10 0.13 4 {ns pg ns pg ns} R D n1}
mos n ossel_bias_ref 59.0 $yr 10 0.13 1 {VSS n1} R D n1 0 n1
mos n ossel_bias_cell 67.5 $yr 2 0.13 4 {VSS uc VSS uc VSS} R "" "" 0 uc
foreach {x nets} {72.0 {uc u} 74.5 {w dd} 77.0 {dd w} 79.5 {u uc}} {
    mos n ossel_bias_stack $x $yr 8 1 1 $nets R D u 0 u
}

# VB capacitor over the bars: bottom plate (Metal5) to VSS, top plate (TopMetal1) to VB
set xc 110.6
set yc 15.4
place ossel_bias_cvb $xc $yc
rect m5 [expr {$xc - 13.1}] 0.2 [expr {$xc - 9.0}] $yc
rect via2 [expr {$xc - 12.9}] 0.4 [expr {$xc - 9.2}] 1.6
rect via3 [expr {$xc - 12.9}] 0.4 [expr {$xc - 9.2}] 1.6
rect via4 [expr {$xc - 12.9}] 0.4 [expr {$xc - 9.2}] 1.6
rect m6 [expr {$xc - 12.0}] [expr {$yc - 12.0}] [expr {$xc + 12.0}] [expr {$yc + 12.0}]
rect m6 91.0 [expr {$yc + 4.0}] [expr {$xc - 12.0}] [expr {$yc + 7.0}]
set xs 92.4
set ys $::ty(R,VB)
riseto R VB $xs $ys
rect via3 [expr {$xs - 0.4}] [expr {$ys - 0.4}] [expr {$xs + 0.4}] [expr {$ys + 0.4}]
rect via4 [expr {$xs - 0.4}] [expr {$ys - 0.4}] [expr {$xs + 0.4}] [expr {$ys + 0.4}]
rect via5 [expr {$xs - 0.6}] [expr {$ys - 0.6}] [expr {$xs + 0.6}] [expr {$ys + 0.6}]
rect m6 91.0 [expr {$yc + 4.0}] 94.0 [expr {$ys + 1.0}]

# start-up injector, xmst
mos n ossel_bias_inject 62.0 $yn 1 0.5 1 {pg n1} C B sn

# start-up pull-down and sink
mos n ossel_bias_pulldown 65.0 $yn 0.15 1 1 {VSS sn} C B snb
mos n ossel_bias_sink 79.0 $yn 0.15 20 1 {VSS snb} C B VDD

# code inverters, bit 3 on the left
foreach {x b} {100.5 3 102.5 2 104.5 1 106.5 0} {
    mos n ossel_bias_ninv $x $yn 0.5 0.13 1 [list VSS g$b] C B TRIM$b
    mos p ossel_bias_pinv $x $yp 1 0.13 1 [list VDD g$b] A B TRIM$b
}

# pmos: the pg mirror interdigitated (p1 p2 | p3 p4 | p4 p3 | p2 p1), xmps, the dd mirror (p5 p6 | p6 p5), xmjip
foreach {x nets} {4.0 {pg VDD n1} 10.0 {VB VDD u} 16.0 {u VDD VB} 22.0 {n1 VDD pg}} {
    mos p ossel_bias_pmirror $x $yp 4 2 2 $nets A B pg 0 pg
}
mos p ossel_bias_pwide 30.0 $yp 8 2 2 {snb VDD snb} A B pg
foreach {x nets} {38.0 {dd VDD VB} 44.0 {VB VDD dd}} {
    mos p ossel_bias_pwide $x $yp 8 2 2 $nets A B dd 0 dd
}
mos p ossel_bias_pinv 50.0 $yp 1 0.13 1 {VDD sn} A B snb

# risers between channels
riser pg 86.0 A B C R
riser n1 86.6 A C D R
riser u 87.2 A D R
riser dd 87.8 A B R
riser VB 89.6 A R
riser snb 84.2 A B C
riser sn 84.8 A B C
foreach {b x} {3 108.0 2 108.8 1 109.6 0 110.4} {riser g$b $x A C}

# substrate ties within 20 um of every nmos: on the VSS stripes of the analog row, the switches and the upper row
foreach {x y} [list 58.745 [expr {$yr - 1.2}] 66.48 [expr {$yr - 1.2}] 67.5 [expr {$yr - 1.2}] 68.52 [expr {$yr - 1.2}] \
        16.49 [expr {$ysw - 1.2}] 17.51 [expr {$ysw - 1.2}] \
        64.28 [expr {$yn - 1.2}] 68.78 [expr {$yn - 1.2}] 100.245 [expr {$yn - 1.2}] 102.245 [expr {$yn - 1.2}] \
        104.245 [expr {$yn - 1.2}] 106.245 [expr {$yn - 1.2}]] {
    box values [expr {$x - 0.08}] [expr {$y - 0.45}] [expr {$x + 0.08}] [expr {$y + 0.45}]
    sg13g2::subconn_draw
}

# rails: VSS at the bottom, VDD at the top with the n-well ties
set top [expr {$yvdd + 2.6}]
rect m1 0 0 $width $yvss
rect m2 0 0 $width $yvss
for {set x 1.0} {$x < $width - 2.5} {set x [expr {$x + 4.0}]} {
    box values $x 0.7 [expr {$x + 2.0}] 1.0
    sg13g2::subconn_draw
}
rect via1 0.4 1.3 [expr {$width - 0.4}] 1.6
riseto C VSS 50.6 1.0
riseto R VSS 57.4 1.0
rect m1 0 $yvdd $width [expr {$yvdd + 2.0}]
rect m2 0 $yvdd $width [expr {$yvdd + 2.0}]
for {set x 1.0} {$x < 106.0} {set x [expr {$x + 4.0}]} {ntap $x [expr {$yvdd + 0.85}] [expr {$x + 2.0}] [expr {$yvdd + 1.15}]}
rect via1 0.4 [expr {$yvdd + 1.4}] [expr {$width - 0.4}] [expr {$yvdd + 1.7}]
riseto B VDD 60.0 [expr {$yvdd + 1.0}]
rect nwell 0 [expr {$yp - 0.9}] 110.0 $top

# VB up to the top edge
rect m3 89.45 $::ty(A,VB) 89.75 $top

# TRIM tracks to pads on the right edge
foreach {b x yb} {0 112.0 38.4 1 114.0 41.4 2 116.0 44.4 3 118.0 47.4} {
    join B TRIM$b $x
    via2 $x $::ty(B,TRIM$b)
    rect m3 [expr {$x - 0.15}] $yb [expr {$x + 0.15}] [expr {$::ty(B,TRIM$b) + 0.15}]
    rect m3 [expr {$x - 0.15}] $yb $width [expr {$yb + 2.0}]
}

tracks

# ports in the schematic's order
pin VDD m2 [expr {$width - 2.0}] $yvdd $width [expr {$yvdd + 2.0}]
pin VSS m2 60.0 0 64.0 $yvss
foreach {b yb} {3 47.4 2 44.4 1 41.4 0 38.4} {
    pin TRIM$b m3 [expr {$width - 2.0}] $yb $width [expr {$yb + 2.0}]
}
pin VB m3 88.6 [expr {$top - 2.0}] 90.6 $top
rect m3 88.6 [expr {$top - 2.0}] 90.6 $top

save ossel_bias
gds write ossel_bias
quit -noprompt
