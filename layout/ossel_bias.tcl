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
                rect m1 [expr {$xk - 0.13}] $st [expr {$xk + 0.13}] $gb
            } else {
                rect m1 [expr {$xk - 0.13}] $gt [expr {$xk + 0.13}] $sb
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
nmos ossel_bias_n16 1.5 0.13 16
nmos ossel_bias_n4 1.5 0.13 4
nmos ossel_bias_n48 1.5 0.13 48
nmos ossel_bias_n24 1.5 0.13 24
nmos ossel_bias_n8 1.5 0.13 8
nmos ossel_bias_n2 1.5 0.13 2
nmos ossel_bias_stack 5 1 2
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
pmos ossel_bias_pmirror 2 2 2
pmos ossel_bias_pwide 4 2 2
pmos ossel_bias_psense 4 2 4
pmos ossel_bias_pinv 1 0.13 1
bar ossel_bias_unit 16
bar ossel_bias_rbase 120
bar ossel_bias_rc 98.8
bar ossel_bias_rref 60.8
device ossel_bias_cvb cap_cmim {w 25 l 25 doports 0}
units microns

# floor plan, bottom to top
set width 127.0
set yvss 2.0
set ybar0 3.3
set ylad 27.6
set yrow1 21.4
set yrow2 27.0
set ysw 41.6
set yn1 54.0
set yp 67.2
set yvdd 80.6

# channel D (switches), under the switch row
foreach {net y} {VSS 37.4 a0 38.0 a1 38.6 a2 39.2 a3 39.8} {track D $net $y}
# channel R1 and R2 (replica), under each replica row
foreach {net y} {src 19.9 VB 20.5} {track R1 $net $y}
foreach {net y} {src 25.5 VB 26.1} {track R2 $net $y}
# channel C: N1 sources and drains on top, switch gates below
set y 51.5
foreach net {pg n1 ns VSS snb sn u uc dd w g3 g2 g1 g0} {track C $net $y; set y [expr {$y - 0.6}]}
# channel B: pmos gates on top, nmos gates below
set y 65.3
foreach net {pg dd snb TRIM3 TRIM2 TRIM1 TRIM0 n1 sn VDD u uc} {track B $net $y; set y [expr {$y - 0.6}]}
# channel A: pmos drains
set y 72.2
foreach net {pg n1 VB u snb dd sn g3 g2 g1 g0} {track A $net $y; set y [expr {$y + 0.6}]}

# long bars, horizontal, one row each: rc4 rc3 rc2 rc1 | rref3 rref2 | rref1 | rbase
proc hbar {cell l x1 row} {
    set yc [expr {$::ybar0 + 2.2 * $row}]
    place $cell [expr {$x1 + $l / 2.0}] $yc 90
    # head centres
    return [list [expr {$x1 - 0.24}] [expr {$x1 + $l + 0.24}] $yc]
}
proc head {x y} {rect m1 [expr {$x - 0.145}] [expr {$y - 0.48}] [expr {$x + 0.145}] [expr {$y + 0.48}]}
proc vjump {x y1 y2} {rect m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2}
set rc {}
foreach row {0 1 2 3} {lappend rc [hbar ossel_bias_rc 98.8 1.4 $row]}
set r3 [hbar ossel_bias_rref 60.8 3.0 4]
set r2 [hbar ossel_bias_rref 60.8 64.9 4]
set r1 [hbar ossel_bias_rref 60.8 64.9 5]
set rb [hbar ossel_bias_rbase 120 3.0 6]

# rc: VSS left of row 0, serpentine up to w at the left of row 3
lassign [lindex $rc 0] xl xr yc0
vjump $xl 0 $yc0
foreach {row side} {0 r 1 l 2 r} {
    lassign [lindex $rc $row] xl xr y1
    set y2 [expr {$y1 + 2.2}]
    if {$side == "r"} {vjump $xr $y1 $y2} else {vjump $xl $y1 $y2}
}
# rref: ns left of row 5 right bar, nr1 at the right ends, nr2 joined in row 4, VSS at the left
lassign $r3 xl3 xr3 y4
lassign $r2 xl2 xr2 y4
lassign $r1 xl1 xr1 y5
vjump $xr2 $y4 $y5
rect m1 $xr3 [expr {$y4 - 0.2}] $xl2 [expr {$y4 + 0.2}]
rect m2 [expr {$xl3 - 0.15}] 0 [expr {$xl3 + 0.15}] $y4

# ladder: a dummy, r3_0..r3_7, r2_0..r2_3, r1_0, r1_1, r0_0, a dummy; heads at top and bottom
set lpitch 2.0
set lx0 4.0
set ytop [expr {$ylad + 8.24}]
set ybot [expr {$ylad - 8.24}]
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
lassign $rb xbl xbr y6
riseto D a3 $xbl $y6
stub R1 src $xbr $y6

# switches above the ladder, xs3 xs2 xs1 xs0
mos n ossel_bias_n2 8.0 $ysw 1.5 0.13 2 {a3 a2 a3} D C g3
mos n ossel_bias_n2 11.0 $ysw 1.5 0.13 2 {a2 a1 a2} D C g2
mos n ossel_bias_n4 15.0 $ysw 1.5 0.13 4 {a1 a0 a1 a0 a1} D C g1 0.255
mos n ossel_bias_n8 25.5 $ysw 1.5 0.13 8 {VSS a0 VSS a0 VSS a0 VSS a0 VSS} D C g0 0.255

# replica: four blocks of 48 fingers in two rows right of the ladder, diode strap on the drains
set rnets {}
for {set k 0} {$k <= 48} {incr k} {if {$k % 2} {lappend rnets VB} else {lappend rnets src}}
foreach {x y ch} [list 51.0 $yrow1 R1 76.5 $yrow1 R1 51.0 $yrow2 R2 76.5 $yrow2 R2] {
    mos n ossel_bias_n48 $x $y 1.5 0.13 48 $rnets $ch "" "" 0 VB
}
riser src 38.3 R1 R2
riser VB 89.6 R1 R2 A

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
set ys [expr {$::ty(R1,VB)}]
riseto R1 VB $xs $ys
rect via3 [expr {$xs - 0.4}] [expr {$ys - 0.4}] [expr {$xs + 0.4}] [expr {$ys + 0.4}]
rect via4 [expr {$xs - 0.4}] [expr {$ys - 0.4}] [expr {$xs + 0.4}] [expr {$ys + 0.4}]
rect via5 [expr {$xs - 0.6}] [expr {$ys - 0.6}] [expr {$xs + 0.6}] [expr {$ys + 0.6}]
rect m6 91.0 [expr {$ys - 1.0}] 94.0 [expr {$yc + 7.0}]

# n1 row: the 1:8 pair in common centroid (xmn2 xmn1 xmn2 xmn2 xmn1 xmn2)
set n2nets {}
for {set k 0} {$k <= 16} {incr k} {if {$k % 2} {lappend n2nets pg} else {lappend n2nets ns}}
foreach x {5.2 17.4 26.56 38.76} {mos n ossel_bias_n16 $x $yn1 1.5 0.13 16 $n2nets C B n1}
foreach x {11.3 32.66} {mos n ossel_bias_n4 $x $yn1 1.5 0.13 4 {VSS n1 VSS n1 VSS} C B n1 0 n1}

# start-up injector, xmst
mos n ossel_bias_inject 44.5 $yn1 1 0.5 1 {pg n1} C B sn

# start-up pull-down and sink
mos n ossel_bias_pulldown 47.0 $yn1 0.15 1 1 {VSS sn} C B snb
mos n ossel_bias_sink 58.74 $yn1 0.15 20 1 {VSS snb} C B VDD

# threshold stack: xms and xmd interleaved (s d d s), then xmc
foreach {x nets} {71.5 {uc u uc} 75.3 {w dd w} 79.1 {w dd w} 82.9 {uc u uc}} {
    mos n ossel_bias_stack $x $yn1 5 1 2 $nets C B u 0 u
}
set cnets {}
for {set k 0} {$k <= 24} {incr k} {if {$k % 2} {lappend cnets uc} else {lappend cnets VSS}}
mos n ossel_bias_n24 91.4 $yn1 1.5 0.13 24 $cnets C B uc 0 uc

# code inverters, bit 3 on the left
foreach {x b} {100.5 3 102.5 2 104.5 1 106.5 0} {
    mos n ossel_bias_ninv $x $yn1 0.5 0.13 1 [list VSS g$b] C B TRIM$b
    mos p ossel_bias_pinv $x $yp 1 0.13 1 [list VDD g$b] A B TRIM$b
}

# pmos mirrors: pg-gated pairs interleaved (p1 p2 p3 p4 p4 p3 p2 p1), xmps, dd-gated (p5 p6 p6 p5), xmjip
set j 0
foreach d {pg n1 VB u u VB n1 pg} {
    set x [expr {3.0 + 4.76 * $j}]
    if {$j == 0} {set g pg} else {set g ""}
    mos p ossel_bias_pmirror $x $yp 2 2 2 [list VDD $d VDD] A B $g 0 pg
    incr j
}
mos p ossel_bias_psense 44.46 $yp 4 2 4 {VDD snb VDD snb VDD} A B pg
set j 0
foreach d {dd VB VB dd} {
    set x [expr {52.9 + 4.76 * $j}]
    if {$j == 0} {set g dd} else {set g ""}
    mos p ossel_bias_pwide $x $yp 4 2 2 [list VDD $d VDD] A B $g 0 dd
    incr j
}
mos p ossel_bias_pinv 71.1 $yp 1 0.13 1 {VDD sn} A B snb

# risers between channels
riser pg 43.5 A B C
riser n1 45.5 A B C
riser sn 46.3 A B C
riser snb 70.0 A B C
riser u 74.0 A B C
riser dd 77.0 A B C
riser uc 86.0 B C
foreach {b x} {3 108.0 2 108.8 1 109.6 0 110.4} {riser g$b $x A C}
foreach {b x} {3 20.0 2 21.0 1 22.0 0 23.0} {join C g$b $x}

# ns and w from the bars
set yr3 [expr {$ybar0 + 2.2 * 3}]
riseto C w 1.16 $yr3
riseto C ns $xl1 $y5

# substrate ties within 20 um of every nmos: under the n1 row on its VSS stripes, and above the replica
set yt [expr {$yn1 - 1.2}]
foreach x {10.28 11.3 12.32 31.64 32.66 33.68 46.28 48.52 85.28 87.32 89.36 91.4 93.44 95.48 97.52 100.245 102.245 104.245 106.245} {
    box values [expr {$x - 0.08}] [expr {$yt - 0.45}] [expr {$x + 0.08}] [expr {$yt + 0.45}]
    sg13g2::subconn_draw
}
set yt 30.6
rect m1 38.0 [expr {$yt - 0.2}] 89.0 [expr {$yt + 0.2}]
for {set x 38.5} {$x < 88.5} {set x [expr {$x + 5.0}]} {
    box values $x [expr {$yt - 0.08}] [expr {$x + 1.0}] [expr {$yt + 0.08}]
    sg13g2::subconn_draw
}
via1 50.0 $yt
via2 50.0 $yt
rect m2 49.8 [expr {$yt - 0.2}] 50.2 [expr {$yt + 0.2}]

# rails: VSS at the bottom, VDD at the top with the n-well ties
set top [expr {$yvdd + 2.6}]
rect m1 0 0 $width $yvss
rect m2 0 0 $width $yvss
for {set x 1.0} {$x < $width - 2.5} {set x [expr {$x + 4.0}]} {
    box values $x 0.7 [expr {$x + 2.0}] 1.0
    sg13g2::subconn_draw
}
rect via1 0.4 1.3 [expr {$width - 0.4}] 1.6
riseto C VSS 50.0 1.0
rect m1 0 $yvdd $width [expr {$yvdd + 2.0}]
rect m2 0 $yvdd $width [expr {$yvdd + 2.0}]
for {set x 1.0} {$x < 106.0} {set x [expr {$x + 4.0}]} {ntap $x [expr {$yvdd + 0.85}] [expr {$x + 2.0}] [expr {$yvdd + 1.15}]}
rect via1 0.4 [expr {$yvdd + 1.4}] [expr {$width - 0.4}] [expr {$yvdd + 1.7}]
riseto B VDD 60.0 [expr {$yvdd + 1.0}]
rect nwell 0 [expr {$yp - 0.9}] 110.0 $top

# VB up to the top edge
rect m3 89.45 $::ty(A,VB) 89.75 $top

# TRIM tracks to pads on the right edge
foreach {b x yb} {0 112.0 43.4 1 114.0 46.4 2 116.0 49.4 3 118.0 52.4} {
    join B TRIM$b $x
    via2 $x $::ty(B,TRIM$b)
    rect m3 [expr {$x - 0.15}] $yb [expr {$x + 0.15}] [expr {$::ty(B,TRIM$b) + 0.15}]
    rect m3 [expr {$x - 0.15}] $yb $width [expr {$yb + 2.0}]
}

tracks

# ports in the schematic's order
pin VDD m2 [expr {$width - 2.0}] $yvdd $width [expr {$yvdd + 2.0}]
pin VSS m2 60.0 0 64.0 $yvss
foreach {b yb} {3 52.4 2 49.4 1 46.4 0 43.4} {
    pin TRIM$b m3 [expr {$width - 2.0}] $yb $width [expr {$yb + 2.0}]
}
pin VB m3 88.6 [expr {$top - 2.0}] 90.6 $top
rect m3 88.6 [expr {$top - 2.0}] 90.6 $top

save ossel_bias
gds write ossel_bias
quit -noprompt
