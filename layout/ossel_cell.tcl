source [file join [file dirname [info script]] common.tcl]
drc off

# start every cell empty, whatever an earlier run left on disk
proc fresh {cell} {
    load $cell -silent
    units microns
    box values -1000 -1000 1000 1000
    select area
    delete
    erase *
}
fresh $block

# vias over a box, inset, in columns of cuts (paint metal first: metal painted over a via breaks
# it); the columns stand apart so that the layout read back from GDS keeps a via region, and the
# extraction a node, for each, and columns of more than three cuts keep 0.29 um apart, as large
# via arrays must in one direction
proc cut {via x1 y1 x2 y2 inset {pitch {}}} {
    set n [string index $via end]
    set w [dict get {1 0.2 2 0.2 3 0.2 4 0.2 5 0.62 6 1.9} $n]
    if {$pitch == {}} {set pitch [dict get {1 0.42 2 0.42 3 0.42 4 0.42 5 0.86 6 1.96} $n]}
    set x1 [expr {$x1 + $inset}]
    set x2 [expr {$x2 - $inset}]
    set y1 [expr {$y1 + $inset}]
    set y2 [expr {$y2 - $inset}]
    if {$n <= 4 && $y2 - $y1 >= 4 * 0.19 + 3 * 0.22 + 0.01} {set pitch 0.48}
    set k [expr {int(($x2 - $x1 - $w) / $pitch + 1e-6)}]
    set a [expr {($x1 + $x2 - $k * $pitch - $w) / 2.0}]
    for {set i 0} {$i <= $k} {incr i} {
        set x [expr {$a + $i * $pitch}]
        rect $via $x $y1 [expr {$x + $w}] $y2
    }
}

# metal column over one box, vias inset, bottom and top metal numbered 1 to 7
proc column {x1 y1 x2 y2 bottom top} {
    for {set m $bottom} {$m <= $top} {incr m} {rect m$m $x1 $y1 $x2 $y2}
    for {set m $bottom} {$m < $top} {incr m} {
        cut via$m $x1 $y1 $x2 $y2 [expr {$m == 5 ? 0.32 : 0.05}]
    }
}

# move contact columns along their diffusion, from rows y1..y2 to rows y3..y4
proc shift_contacts {xs y1 y2 y3 y4} {
    foreach x $xs {
        box values [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        erase m1
        erase ndc
        rect ndiff [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
        rect ndc [expr {$x - 0.08}] $y3 [expr {$x + 0.08}] $y4
        rect m1 [expr {$x - 0.13}] $y3 [expr {$x + 0.13}] $y4
    }
}

# finger pitch 0.51 um; diffusion k at x = k * pitch, sources at even k and drains at odd k
set p 0.51
set half [expr {$fingers / 2}]
set xs [expr {$half * $p}]
set xb [expr {($half - 1) * $p + 0.13}]
set xdiff [expr {($half + 1) * $p + 0.15}]
set xtap [expr {$xdiff + 0.42}]
set xedge [expr {$xtap + 1.9}]

# device: three contacts at each end of the fingers, the drains' at the bottom and the sources'
# at the top, so that no drain stripe faces a source stripe; three contacts on each gate head
fresh ${block}_mos
sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] [list w 2 l 0.13 nf $fingers \
    topc 1 botc 0 guard 0 conn_gates 1 doports 0 viasrc 0 viadrn 0 viagate 0 diffcov 40]]
set drains {}
set sources {}
for {set k -$half} {$k <= $half} {incr k} {
    if {$k % 2} {lappend drains [expr {$k * $p}]} else {lappend sources [expr {$k * $p}]}
}
shift_contacts $drains -0.465 0.275 -1.025 -0.185
shift_contacts $sources -0.465 0.275 -0.005 0.835
for {set k -$half} {$k < $half} {incr k} {
    set x [expr {($k + 0.5) * $p}]
    rect poly [expr {$x - 0.15}] 1.2 [expr {$x + 0.15}] 1.955
    rect pc [expr {$x - 0.08}] 1.045 [expr {$x + 0.08}] 1.885
}
save ${block}_mos

# end dummy, gate contact at the bottom; its diffusion sits 0.19 um above its origin
fresh ${block}_dummy
sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] {w 2 l 0.13 nf 1 \
    topc 0 botc 1 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0 diffcov 40}]
shift_contacts [list [expr {-$p / 2}] [expr {$p / 2}]] -0.275 0.465 0.185 1.025
save ${block}_dummy

fresh ${block}_gate_pad
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w [lindex $gate_pad 0] l [lindex $gate_pad 1] doports 0]]
save ${block}_gate_pad
if {$drain_pad != {}} {
    fresh ${block}_drain_pad
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w [lindex $drain_pad 0] l [lindex $drain_pad 1] doports 0]]
    save ${block}_drain_pad
}

load ${block} -silent
units microns
place ${block}_mos 0 0
place ${block}_dummy [expr {-($half + 0.5) * $p}] -0.19
place ${block}_dummy [expr {($half + 0.5) * $p}] -0.19

# sources to the vss bar on metal2 and metal3: metal1 widened over the gates for two columns of
# via1 on each source, and run from the last sources over the end dummies to the vss straps
rect m2 -$xedge -0.005 $xedge 0.835
rect m3 -$xedge -0.005 $xedge 0.835
cut via2 [expr {-$xtap + 0.1}] -0.005 [expr {$xtap - 0.1}] 0.835 0.05
foreach x [lrange $sources 1 end-1] {
    rect m1 [expr {$x - 0.31}] -0.005 [expr {$x + 0.31}] 0.835
    cut via1 [expr {$x - 0.305}] 0.045 [expr {$x + 0.305}] 0.785 0 0.41
}
foreach s {-1 1} {
    set a [expr {$s * ($xs - 0.305)}]
    set b [expr {$s * (($half + 1) * $p + 0.205)}]
    rect m1 [expr {$s * ($xs - 0.31)}] -0.005 [expr {$s * $xedge}] 0.835
    cut via1 [expr {min($a, $b)}] 0.045 [expr {max($a, $b)}] 0.785 0 0.41
}

# drains: metal1 teeth down past the poly ends to a metal1 and metal2 bar, via1 all along it
set yb1 -1.35
set yb0 [expr {$yb1 - 0.72}]
foreach x $drains {rect m1 [expr {$x - 0.13}] $yb1 [expr {$x + 0.13}] -1.025}
rect m1 -$xb $yb0 $xb $yb1
rect m2 -$xb $yb0 $xb $yb1
cut via1 -$xb $yb0 $xb $yb1 0.05

# drain stack under the middle of the bar: a metal2 to metal5 block, and topmetal1 and topmetal2
# as wide as their via arrays need
set bw [lindex $drain_stack 0]
set tw [lindex $drain_stack 1]
set ybot [expr {$yb1 - 2.1}]
column [expr {-$bw / 2}] $ybot [expr {$bw / 2}] $yb1 2 5
rect m6 [expr {-$tw / 2}] $ybot [expr {$tw / 2}] $yb1
rect m7 [expr {-$tw / 2}] $ybot [expr {$tw / 2}] $yb1
cut via5 [expr {-$bw / 2}] $ybot [expr {$bw / 2}] $yb1 0.32
cut via6 [expr {-$tw / 2}] $ybot [expr {$tw / 2}] $yb1 0.05

# drain padding under the stack, top plate joined on topmetal1 as wide as the plate, bottom plate
# to vss; the d pin's topmetal2 runs down over it
if {$drain_pad != {}} {
    set dh [expr {[lindex $drain_pad 1] / 2.0 + 0.6}]
    set yd [expr {$ybot - 0.3 - $dh}]
    place ${block}_drain_pad 0 $yd
    set a [expr {[lindex $drain_pad 0] / 2.0 - 0.2}]
    rect m6 -$a $yd $a $ybot
    rect m7 -1.0 [expr {$yd - $dh}] 1.0 $ybot
    rect m5 -$xedge [expr {$yd - 1.0}] $xedge [expr {$yd + 1.0}]
    set ybot [expr {$yd - $dh}]
}

# dummy gates out to the vss straps
foreach s {-1 1} {
    set a [expr {$s * ($xs + 0.125)}]
    set b [expr {$s * $xedge}]
    rect m1 [expr {min($a, $b)}] -1.395 [expr {max($a, $b)}] -1.235
}

# gate strap over the gate contacts, up to topmetal1; metal2 and up start 0.25 um above the
# source bar, since both are wider than 0.39 um and run side by side (M2.e and M3.e: 0.24 um)
set yc 3.2
set ygs [expr {0.835 + 0.25}]
rect m1 -$xs 1.045 $xs $ygs
column -$xs $ygs $xs $yc 1 6

# gate padding beside the device, bottom plate to vss
set gw [expr {[lindex $gate_pad 0] / 2.0 + 0.6}]
set gh [expr {[lindex $gate_pad 1] / 2.0 + 0.6}]
set yg [expr {$yc + 0.4 + $gh}]
set ytop [expr {$yg + $gh + 0.4}]
place ${block}_gate_pad 0 $yg
rect m6 [expr {-$gw + 0.8}] 1.3 [expr {$gw - 0.8}] $yg
rect m6 -1.5 $yg 1.5 $ytop
rect m5 -$xedge [expr {$yg - 1.0}] $xedge [expr {$yg + 1.0}]

# vss edge straps: metal1 to metal4 columns 2 um wide over the substrate taps, via arrays
# between them except under the metal2 pins, via4 up to the pads' bottom plate straps
foreach s {-1 1} {
    set a [expr {$s * ($xtap - 0.1)}]
    set b [expr {$s * $xedge}]
    set x1 [expr {min($a, $b)}]
    set x2 [expr {max($a, $b)}]
    set t [expr {$s * ($xtap + 0.15)}]
    box values [expr {$t - 0.15}] -1.0 [expr {$t + 0.15}] 0.8
    sg13g2::subconn_draw
    for {set m 1} {$m <= 4} {incr m} {rect m$m $x1 $ybot $x2 $ytop}
    foreach via {via1 via2 via3} {
        cut $via $x1 $ybot $x2 -1.25 0.05
        cut $via $x1 0.75 $x2 $ytop 0.05
    }
    rect m5 $x1 [expr {$yg - 1.0}] $x2 [expr {$yg + 1.0}]
    cut via4 $x1 [expr {$yg - 1.0}] $x2 [expr {$yg + 1.0}] 0.05
    if {$drain_pad != {}} {cut via4 $x1 [expr {$yd - 1.0}] $x2 [expr {$yd + 1.0}] 0.05}
}

# pins in the schematic's order: G on top, D at the bottom, VSS left and right
pin G m6 -1.5 [expr {$ytop - 2.0}] 1.5 $ytop
pin D m7 -1.0 $ybot 1.0 [expr {$ybot + 2.0}]
pin VSS m2 -$xedge -1.25 [expr {-$xedge + 2.0}] 0.75
pin VSS m2 [expr {$xedge - 2.0}] -1.25 $xedge 0.75

# origin at the lower left
box values -$xedge $ybot $xedge $ytop
select area
move e $xedge
move n [expr {-$ybot}]
select clear

save ${block}
gds write ${block}
quit -noprompt
