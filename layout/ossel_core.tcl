set block ossel_core
source [file join [file dirname [info script]] common.tcl]
units microns

# pins are labelled at the end, in the schematic's port order
proc edge_pin {name layer x1 y1 x2 y2} {
    global pins
    dict set pins $name [list $layer $x1 $y1 $x2 $y2]
}

# port boxes of a leaf in its own microns, read from its .mag (10 nm units times its magscale)
proc ports {leaf} {
    set found {}
    set unit 0.01
    set file [open $leaf.mag]
    foreach line [split [read $file] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "magscale"} {
            set unit [expr {0.01 * [lindex $words 1] / double([lindex $words 2])}]
        }
        if {[lindex $words 0] ni {rlabel flabel}} continue
        set rest [lrange $words 2 end]
        if {[lindex $rest 0] eq "s"} {set rest [lrange $rest 1 end]}
        lassign $rest x1 y1 x2 y2
        dict lappend found [lindex $words end] [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
            [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
    }
    close $file
    return $found
}

proc size {leaf} {
    load $leaf -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# a placed leaf's port box in core microns; the leaves have their origin at the lower left
proc at {instance port {which 0}} {
    global origin portmap
    lassign [dict get $origin $instance] leaf x y
    lassign [lindex [dict get $portmap $leaf $port] $which] x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc put {instance leaf x y} {
    global origin
    box values $x $y $x $y
    getcell $leaf child 0 0 parent $x $y
    identify $instance
    dict set origin $instance [list $leaf $x $y]
}


set pins {}
set leaves {ossel_cell_end ossel_cell_inner ossel_gate_line ossel_drain_line ossel_if_filter ossel_bias}
set portmap {}
set sizes {}
foreach leaf $leaves {
    dict set portmap $leaf [ports $leaf]
    dict set sizes $leaf [size $leaf]
}
load ossel_core -silent
units microns
set origin {}

# floorplan: the gate line along the top, the cells in a row under its gap, the drain line along the
# bottom with its gap under the cells, the bias generator and IF filter to the right
lassign [dict get $sizes ossel_gate_line] gate_width gate_height
lassign [dict get $sizes ossel_drain_line] drain_width drain_height
lassign [dict get $sizes ossel_cell_end] end_width end_height
lassign [dict get $sizes ossel_cell_inner] inner_width inner_height
lassign [dict get $sizes ossel_bias] bias_width bias_height
lassign [dict get $sizes ossel_if_filter] filter_width filter_height

set cell_y [expr {$drain_height + 2.2}]
set channel [expr {$cell_y + max($end_height, $inner_height)}]
set gate_y [expr {$channel + 3.0}]

# drain line placed so that d1 lands under the first cell next to G1
lassign [lindex [dict get $portmap ossel_gate_line G1] 0] g1x1 - g1x2 -
lassign [lindex [dict get $portmap ossel_drain_line D1] 0] d1x1 - d1x2 -
lassign [lindex [dict get $portmap ossel_drain_line D4] 0] d4x1 - d4x2 -
lassign [lindex [dict get $portmap ossel_cell_end D] 0] edx1 - edx2 -
set cell1_x [expr {$g1x2 + 1.0}]
set drain_x [expr {$cell1_x + ($edx1 + $edx2) / 2 - ($d1x1 + $d1x2) / 2}]
set cell4_x [expr {$drain_x + ($d4x1 + $d4x2) / 2 - ($edx1 + $edx2) / 2}]
set spacing [expr {($cell4_x - $cell1_x - $end_width - 2 * $inner_width) / 3}]
set cell2_x [expr {$cell1_x + $end_width + $spacing}]
set cell3_x [expr {$cell2_x + $inner_width + $spacing}]

put xgate ossel_gate_line 0 $gate_y
put xdrain ossel_drain_line $drain_x 0
put xcell1 ossel_cell_end $cell1_x $cell_y
put xcell2 ossel_cell_inner $cell2_x $cell_y
put xcell3 ossel_cell_inner $cell3_x $cell_y
put xcell4 ossel_cell_end $cell4_x $cell_y

set right_x [expr {max($gate_width, $drain_x + $drain_width) + 6.0}]
put xif ossel_if_filter $right_x 0
set bias_y [expr {$filter_height + 6.0}]
put xbias ossel_bias $right_x $bias_y
set core_width [expr {$right_x + max($bias_width, $filter_width)}]
set core_height [expr {max($gate_y + $gate_height, $bias_y + $bias_height) + 6.0}]

# gates: each cell's strap straight up to its pin on the top edge, on TopMetal1
set top $core_height
foreach n {1 2 3 4} {
    lassign [at xcell$n G] x1 y1 x2 y2
    dict set gate_x $n [list $x1 $x2]
}
lassign [at xgate G4] g4x1 g4y1 g4x2 g4y2
lassign [dict get $gate_x 4] c4x1 c4x2
set g4_wire [list [expr {$g4x1 - 5.0}] [expr {$g4x1 - 2.0}]]
foreach n {1 2 3} {
    lassign [dict get $gate_x $n] x1 x2
    rect m6 $x1 [lindex [at xcell$n G] 1] $x2 $top
    edge_pin G$n m6 $x1 [expr {$top - 2.0}] $x2 $top
}
lassign $g4_wire w1 w2
rect m6 $c4x1 [lindex [at xcell4 G] 1] $c4x2 [expr {$channel + 2.0}]
rect m6 $w1 $channel $c4x2 [expr {$channel + 2.0}]
rect m6 $g4x1 $channel $g4x2 $g4y2
rect m6 $w1 $channel $w2 $top
edge_pin G4 m6 $w1 [expr {$top - 2.0}] $w2 $top

# g1: the gate line's pin across to the first cell's strap
lassign [at xgate G1] x1 y1 x2 y2
lassign [dict get $gate_x 1] c1x1 c1x2
rect m6 $x1 $y1 $c1x2 $y2

# drains: TopMetal1 pads of the drain line up to the cells' TopMetal2 straps, every drain down to
# its pin on the bottom edge through the drain line's gap
foreach n {1 4} {
    lassign [at xdrain D$n] x1 y1 x2 y2
    lassign [at xcell$n D] c1 cy1 c2 cy2
    rect m6 $x1 $y1 $x2 $cy1
    rect m7 $x1 $y2 $x2 $cy1
    rect via6 [expr {$x1 + 0.5}] [expr {$y2 + 0.5}] [expr {$x2 - 0.5}] [expr {$cy1 - 0.5}]
}
set jog 6.0
foreach n {1 2 3 4} {
    lassign [at xcell$n D] x1 y1 x2 y2
    if {$n == 1} {
        set w1 [expr {$x2 + $jog - 2.0}]
        set w2 [expr {$x2 + $jog}]
    } elseif {$n == 4} {
        set w1 [expr {$x1 - $jog}]
        set w2 [expr {$x1 - $jog + 2.0}]
    } else {
        set w1 $x1
        set w2 $x2
    }
    rect m7 [expr {min($x1, $w1)}] [expr {$y2 - 2.0}] [expr {max($x2, $w2)}] $y2
    rect m7 $w1 0 $w2 $y2
    dict set drain_wire $n [list $w1 $w2]
    edge_pin D$n m7 $w1 0 $w2 2.0
}

# vss: plates of Metal1 to Metal4 under and between the cells, along the left to the ports and
# right to the terminations and the IF filter; none under the D1 and D4 wires or the cells' drain bars
proc plate {x1 y1 x2 y2} {
    foreach layer {m1 m2 m3 m4} {rect $layer $x1 $y1 $x2 $y2}
    foreach via {via1 via2 via3} {
        rect $via [expr {min($x1, $x2) + 0.3}] [expr {min($y1, $y2) + 0.3}] \
            [expr {max($x1, $x2) - 0.3}] [expr {max($y1, $y2) - 0.3}]
    }
}
set d1_edge [expr {[lindex [at xdrain D1] 2] + 0.8}]
set d4_edge [expr {[lindex [at xdrain D4] 0] - 0.8}]
set d1_wire [lindex [dict get $drain_wire 1] 1]
set d4_wire [lindex [dict get $drain_wire 4] 0]
set under_x1 [expr {max($d1_edge, $d1_wire) + 2.0}]
set under_x2 [expr {min($d4_edge, $d4_wire) - 2.0}]
set cells_top [expr {$cell_y + $end_height}]
set plate_top [expr {$channel - 0.5}]

# under the cells, in the drain line's gap
plate $under_x1 0 $under_x2 $drain_height

# between the cells, down to the plate under them, 2 um clear of the D1 and D4 wires below the cells
set jog_top [expr {[lindex [at xcell1 D] 3] + 1.0}]
foreach {a b} {1 2 2 3 3 4} {
    lassign [dict get $origin xcell$a] leaf ax ay
    set left [expr {$ax + [lindex [dict get $sizes $leaf] 0]}]
    lassign [dict get $origin xcell$b] - right -
    set low_left [expr {$a == 1 ? max($left, $d1_wire + 2.0) : $left}]
    set low_right [expr {$b == 4 ? min($right, $d4_wire - 2.0) : $right}]
    plate $low_left [expr {$drain_height - 1.0}] $low_right [expr {$jog_top + 1.0}]
    plate $left $jog_top $right $cells_top
}

# over an end cell, Metal1 and Metal2 alone under its gate strap
proc over {x1 x2 n} {
    global cells_top plate_top
    plate $x1 [expr {$cells_top + 1.5}] $x2 $plate_top
    lassign [at xcell$n G] gx1 - gx2 -
    box values [expr {$gx1 - 1.0}] [expr {$cells_top + 1.5}] [expr {$gx2 + 1.0}] $plate_top
    foreach layer {via3 via2 m4 m3} {erase $layer}
}

# left of the first cell to the RF and LO side, and over it to the first gap
set left_x2 [lindex [dict get $origin xcell1] 1]
plate 0 [expr {$drain_height + 1.0}] $left_x2 $plate_top
lassign [dict get $origin xcell2] - c2x -
over $left_x2 $c2x 1

# right of the last cell and over it, to Rlt, Cbyp's substrate ties and the IF filter; no plate wider than
# 30 um, which would need slits
lassign [dict get $origin xcell4] leaf c4x -
set right_x1 [expr {$c4x + [lindex [dict get $sizes $leaf] 0]}]
lassign [dict get $origin xcell3] leaf c3x -
over [expr {$c3x + [lindex [dict get $sizes $leaf] 0]}] $right_x1 4
lassign [at xdrain VSS] rlt_x1 - rlt_x2 -
lassign [at xif VSS] if_x1 - - -
plate $right_x1 [expr {$drain_height + 1.0}] $if_x1 $plate_top
set low_x2 [expr {$rlt_x2 + 25.0}]
plate [expr {$rlt_x2 + 1.0}] 0 $low_x2 [expr {$drain_height + 1.5}]
rect m1 $rlt_x1 0 [expr {$rlt_x2 + 1.5}] 2.0
rect m2 $rlt_x1 0 [expr {$rlt_x2 + 1.5}] 2.0
lassign [at xgate VSS] x1 y1 x2 y2
set ties_x1 [expr {$x1 - 8.0}]
set ties_x2 [expr {$gate_width - 0.2}]
rect m1 $ties_x1 [expr {$plate_top - 1.0}] $ties_x2 [expr {$gate_y + 2.0}]
rect m2 $ties_x1 [expr {$plate_top - 1.0}] $ties_x2 [expr {$gate_y + 2.0}]
rect via1 [expr {$ties_x1 + 0.3}] [expr {$plate_top - 0.7}] [expr {$ties_x2 - 0.3}] [expr {$gate_y - 0.3}]

# the bias generator's return, beside the IF filter
set bus_x2 [expr {$right_x - 3.0}]
lassign [at xbias VSS] x1 y1 x2 y2
rect m2 [expr {$bus_x2 - 1.5}] [expr {$y1 - 3.0}] $x2 [expr {$y1 - 1.5}]
rect m2 $x1 [expr {$y1 - 3.0}] $x2 $y2
rect m2 [expr {$bus_x2 - 1.5}] [expr {$plate_top - 1.0}] $bus_x2 [expr {$y1 - 1.5}]

# vss pins beside the cells' return, the ports and the grounded coils
set mid [expr {([lindex [at xcell2 D] 2] + [lindex [at xcell3 D] 0]) / 2}]
edge_pin VSS m2 [expr {$mid - 4.0}] 0 [expr {$mid + 4.0}] 2.0
edge_pin VSS_left m2 0 [expr {$drain_height + 1.0}] 2.0 [expr {$drain_height + 5.0}]
edge_pin VSS_hpi m2 $under_x1 0 [expr {$under_x1 + 4.0}] 2.0
edge_pin VSS_rlt m2 $rlt_x1 0 $rlt_x2 2.0
edge_pin VSS_if m2 [expr {$low_x2 - 4.0}] 0 $low_x2 2.0

# vb: Metal3 from the generator's top edge, round the gate line, along the channel to the gate line's pin
lassign [at xbias VB] x1 y1 x2 y2
set vb_y [expr {$core_height - 2.5}]
set vb_x [expr {$gate_width + 2.0}]
rect m3 [expr {$x1 - 0.85}] $y1 [expr {$x2 + 0.85}] $vb_y
rect m3 $vb_x [expr {$vb_y - 2.0}] [expr {$x2 + 0.85}] $vb_y
lassign [at xgate VB] gx1 gy1 gx2 gy2
rect m3 $vb_x [expr {$channel + 0.2}] [expr {$vb_x + 2.0}] $vb_y
rect m3 $gx1 [expr {$channel + 0.2}] [expr {$vb_x + 2.0}] [expr {$channel + 2.2}]
rect m3 $gx1 [expr {$channel + 0.2}] $gx2 $gy2

# line ports: RF on the left edge, LO brought to it, high-pass and IF coil terminals on the bottom
edge_pin RF m6 {*}[at xgate RF]
lassign [at xdrain LO] x1 y1 x2 y2
rect m6 0 $y1 $x2 $y2
edge_pin LO m6 0 $y1 2.0 $y2
edge_pin HPI m6 {*}[at xdrain HPI]
edge_pin HPT m6 {*}[at xdrain HPT]
edge_pin IFM m6 {*}[at xif IFM]
edge_pin IFO m6 {*}[at xif IFO]

# if port and the generator's supply and code pins on the right edge
lassign [at xif IF] x1 y1 x2 y2
set middle [expr {($y1 + $y2) / 2}]
rect m6 $x1 [expr {$middle - 1.0}] $core_width [expr {$middle + 1.0}]
edge_pin IF m6 [expr {$core_width - 2.0}] [expr {$middle - 1.0}] $core_width [expr {$middle + 1.0}]
foreach name {VDD TRIM3 TRIM2 TRIM1 TRIM0} layer {m2 m3 m3 m3 m3} {
    lassign [at xbias $name] x1 y1 x2 y2
    rect $layer $x1 $y1 $core_width $y2
    edge_pin $name $layer [expr {$core_width - 2.0}] $y1 $core_width $y2
}

# the extraction takes a net's last label as its port, so the VSS pin beside the cells goes last
foreach name {VSS_left VSS_hpi VSS_rlt VSS_if} {
    pin VSS {*}[dict get $pins $name]
}
foreach name {RF LO IF VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 G1 G2 G3 G4 D1 D2 D3 D4 HPI HPT IFM IFO} {
    pin $name {*}[dict get $pins $name]
}

save ossel_core
gds write ossel_core
quit -noprompt
