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

# floorplan: gate line on top, drain line at the bottom, IF filter and bias generator to the right
lassign [dict get $sizes ossel_gate_line] gate_width gate_height
lassign [dict get $sizes ossel_drain_line] drain_width drain_height
lassign [dict get $sizes ossel_cell_end] end_width end_height
lassign [dict get $sizes ossel_cell_inner] inner_width inner_height
lassign [dict get $sizes ossel_bias] bias_width bias_height
lassign [dict get $sizes ossel_if_filter] filter_width filter_height

# cell pitch from the coils' footprints (doc/design_note.rst, coil footprints): a line coil's two
# pins are as far apart as the coil is wide, and an inner node's two pins sit 8 um either side of
# its cell; the gate line's gap sets the ends, so cells 2 and 3 keep the rest (at least 96 um)
set pair 8.0
set p12 71.5
set p34 79.0
set p23 96.0

# the cells 2.7 um above the drain line (room for the inner drain bars, 3 um below the cells, to
# clear its top plates) and the gate line 2.5 um above the inner cells (their gate bars, 3 um tall
# from a 0.45 um neck, end below it)
set cell_y [expr {$drain_height + 2.7}]
set inner_top [expr {$cell_y + $inner_height}]
set end_top [expr {$cell_y + $end_height}]
set gate_y [expr {$inner_top + 2.5}]
set top [expr {$gate_y + $gate_height}]

put xgate ossel_gate_line 0 $gate_y
lassign [at xgate G1] g1x1 - g1x2 -
lassign [at xgate G4] g4x1 - g4x2 -
set c(1) [expr {$g1x2 + 1.0 + $end_width / 2}]
set c(4) [expr {$g4x1 - 1.0 - $end_width / 2}]
set c(2) [expr {$c(1) + $p12}]
set c(3) [expr {$c(4) - $p34}]
if {$c(3) - $c(2) < $p23 - 0.1} {error "cells 2 and 3 are [expr {$c(3) - $c(2)}] um apart, less than $p23"}

# drain line: the input section's right edge 4 um left of cell 1's drain lead
lassign [lindex [dict get $portmap ossel_drain_line D1] 0] - - d1x2 -
set drain_x [expr {$c(1) - 4.0 - ($d1x2 + 0.8)}]
put xdrain ossel_drain_line $drain_x 0
foreach n {1 2 3 4} leaf {ossel_cell_end ossel_cell_inner ossel_cell_inner ossel_cell_end} {
    set half [expr {[lindex [dict get $sizes $leaf] 0] / 2}]
    put xcell$n $leaf [expr {$c($n) - $half}] $cell_y
    set edge($n) [list [expr {$c($n) - $half}] [expr {$c($n) + $half}]]
}
lassign [at xdrain D4] d4x1 - d4x2 -
if {$d4x1 < $c(4) + 6.5} {error "the termination section is [expr {$d4x1 - $c(4)}] um from cell 4"}

set if_x [expr {$gate_width + 6.0}]
put xif ossel_if_filter $if_x 0
set bias_x [expr {$if_x + $filter_width + 6.0}]
put xbias ossel_bias $bias_x 0
set core_width [expr {$bias_x + $bias_width}]
if {$bias_height > $top} {error "the bias generator is taller than the line"}

# leads: each segment of a wire from a cell (or a port's block) to its pin, for layout/leads.py
set leads [open ossel_core_leads.txt w]
puts $leads "# lead metal length_um width_um, written by layout/ossel_core.tcl (make layout)"
proc lead {name metal length width} {
    puts $::leads [format "%s %s %.3f %.3f" $name $metal $length $width]
}

# gates on TopMetal1: an end cell's lead straight up to its pin, an inner cell's gate barred to two
# leads, one for each coil; 4 um leads stay under 0.2 ohm, and a neck as wide as the gate pin keeps the
# wider metal 1.64 um clear of its padding's plate
set neck 0.45
foreach n {1 2 3 4} {
    set t [expr {$n == 1 || $n == 4 ? $end_top : $inner_top}]
    rect m6 [expr {$c($n) - 1.5}] [expr {$t - 0.4}] [expr {$c($n) + 1.5}] [expr {$t + $neck + 0.5}]
}
foreach n {1 4} {
    rect m6 [expr {$c($n) - 2.0}] [expr {$end_top + $neck}] [expr {$c($n) + 2.0}] $top
    edge_pin G$n m6 [expr {$c($n) - 2.0}] [expr {$top - 2.0}] [expr {$c($n) + 2.0}] $top
    lead g$n m6 [expr {$top - $end_top}] 4.0
}
foreach n {2 3} {
    set pin_left [expr {$c($n) - $pair}]
    set pin_right [expr {$c($n) + $pair}]
    rect m6 [expr {$pin_left - 2.0}] [expr {$inner_top + $neck}] \
        [expr {$pin_right + 2.0}] [expr {$inner_top + $neck + 3.0}]
    foreach x [list $pin_left $pin_right] side {a b} {
        rect m6 [expr {$x - 2.0}] [expr {$inner_top + $neck}] [expr {$x + 2.0}] $top
        dict set pins G$n$side [list m6 [expr {$x - 2.0}] [expr {$top - 2.0}] [expr {$x + 2.0}] $top]
        lead g$n$side m6 $pair 3.0
        lead g$n$side m6 [expr {$top - $inner_top}] 4.0
    }
}

# g1: Cdcb's plate stack down beside cell 1 and across to its gate, so that Cdcb and the RF entry join
# G1 at the cell; g4: the termination's G4 head the same way at cell 4
set gate_join_y [expr {$end_top + $neck}]
rect m6 $g1x1 $gate_join_y $g1x2 [expr {$gate_y + 1.0}]
rect m6 $g1x1 $gate_join_y [expr {$c(1) + 2.0}] [expr {$gate_join_y + 4.0}]
rect m6 $g4x1 $gate_join_y $g4x2 [expr {$gate_y + 1.0}]
rect m6 [expr {$c(4) - 2.0}] $gate_join_y $g4x2 [expr {$gate_join_y + 4.0}]

# drains on TopMetal2: an end cell's lead straight down to its pin, 2 um wide to keep the end drains
# within their 35 fF, cell 4's with a branch to Lif1's pin (an IF choke may share ld34's lead); an
# inner cell's drain barred to two 4 um leads, one for each coil
set bar_y [expr {$cell_y - 3.0}]
foreach n {1 4} {
    rect m7 [expr {$c($n) - 1.0}] 0 [expr {$c($n) + 1.0}] [expr {$cell_y + 1.0}]
    dict set pins D$n [list m7 [expr {$c($n) - 1.0}] 0 [expr {$c($n) + 1.0}] 2.0]
    lead d$n m7 $cell_y 2.0
}
rect m7 $c(4) 0 [expr {$c(4) + 5.0}] 2.0
dict set pins D4i [list m7 [expr {$c(4) + 3.0}] 0 [expr {$c(4) + 5.0}] 2.0]
lead d4i m7 $cell_y 2.0
lead d4i m7 4.0 2.0
foreach n {2 3} {
    set pin_left [expr {$c($n) - $pair}]
    set pin_right [expr {$c($n) + $pair}]
    rect m7 [expr {$pin_left - 2.0}] $bar_y [expr {$pin_right + 2.0}] [expr {$cell_y + 1.0}]
    foreach x [list $pin_left $pin_right] side {a b} {
        rect m7 [expr {$x - 2.0}] 0 [expr {$x + 2.0}] $bar_y
        dict set pins D$n$side [list m7 [expr {$x - 2.0}] 0 [expr {$x + 2.0}] 2.0]
        lead d$n$side m7 $pair 4.0
        lead d$n$side m7 $bar_y 4.0
    }
}

# d1 and d4: the high-pass capacitors' top plates joined to the drain leads 2.7 um below the cells,
# through TopVia2
lassign [at xdrain D1] x1 y1 x2 y2
set drain_join_y [expr {$y1 - 1.0}]
foreach x [list $c(1) $c(4)] {
    rect m7 [expr {$x - 1.5}] $drain_join_y [expr {$x + 1.5}] $y2
    rect via6 [expr {$x - 1.0}] [expr {$drain_join_y + 0.5}] [expr {$x + 1.0}] [expr {$y2 - 0.5}]
}
rect m6 $x1 $drain_join_y [expr {$c(1) + 1.5}] $y2
rect m6 [expr {$c(4) - 1.5}] $drain_join_y $d4x2 $y2

# vss: Metal1 to Metal4 strips at most 20 um tall (taller metal needs slits), bridged every 12.5 um,
# under no gate or drain lead, drain bar, or plate of Cdcb and the high-pass capacitors
# vias in columns 2 um wide every 12 um: each column is a node of the extraction, and a column
# every 6 um takes only 0.003 ohm off the source paths
proc vias {x1 y1 x2 y2 layers} {
    foreach a [lrange $layers 0 end-1] b [lrange $layers 1 end] {
        set via via[string range $a 1 end]
        set ya [expr {min($y1, $y2) + 0.3}]
        set yb [expr {max($y1, $y2) - 0.3}]
        for {set x [expr {min($x1, $x2) + 0.3}]} {$x + 2.0 <= max($x1, $x2) - 0.3 + 1e-6} {set x [expr {$x + 12.0}]} {
            rect $via $x $ya [expr {$x + 2.0}] $yb
        }
    }
}
proc bridge {x1 y1 x2 y2 {layers {m1 m2 m3 m4}}} {
    foreach layer $layers {rect $layer $x1 $y1 $x2 $y2}
    if {abs($x2 - $x1) > 1.0 && abs($y2 - $y1) > 1.0} {vias $x1 $y1 $x2 $y2 $layers}
}
proc mesh {x1 y1 x2 y2 {layers {m1 m2 m3 m4}}} {
    set n [expr {int(ceil(($y2 - $y1 + 1.5) / 21.5))}]
    set h [expr {($y2 - $y1 - ($n - 1) * 1.5) / $n}]
    for {set i 0} {$i < $n} {incr i} {
        set a [expr {$y1 + $i * ($h + 1.5)}]
        bridge $x1 $a $x2 [expr {$a + $h}] $layers
        if {$i > 0} {
            for {set x [expr {$x1 + 1.0}]} {$x + 6.0 <= $x2} {set x [expr {$x + 12.5}]} {
                foreach layer $layers {rect $layer $x [expr {$a - 1.5}] [expr {$x + 6.0}] $a}
            }
        }
    }
}
# the strips reach 1.5 um above the inner cells, 1 um short of the gate line
set mesh_top [expr {$inner_top + 1.5}]
lassign $edge(1) cell1_left cell1_right
lassign $edge(2) cell2_left cell2_right
lassign $edge(3) cell3_left cell3_right
lassign $edge(4) cell4_left cell4_right
# the gap rows beside the end cells, clear of the d1/d4 joins below and the g1/g4 joins above
set side_y1 [expr {$cell_y + 3.0}]
set side_y2 [expr {$gate_join_y - 2.0}]

# between the cells, from the bottom edge to the gate line, 0.6 um short of the cells' edge straps
# and joined to each along its height by a bridge too narrow for vias, so that the extraction keeps
# no via node between a cell's source terminals and the strips
set strap_gap 0.6
mesh [expr {$cell1_right + $strap_gap}] 0 [expr {$cell2_left - $strap_gap}] $mesh_top
mesh [expr {$cell2_right + $strap_gap}] 0 [expr {$cell3_left - $strap_gap}] $mesh_top
mesh [expr {$cell3_right + $strap_gap}] 0 [expr {$cell4_left - $strap_gap}] $mesh_top
foreach n {1 2 3 4} leaf {ossel_cell_end ossel_cell_inner ossel_cell_inner ossel_cell_end} {
    lassign $edge($n) left right
    set strap_top [expr {$cell_y + [lindex [dict get $sizes $leaf] 1] - 0.3}]
    bridge [expr {$left - $strap_gap}] [expr {$cell_y + 0.3}] $left $strap_top
    bridge $right [expr {$cell_y + 0.3}] [expr {$right + $strap_gap}] $strap_top
}
# under the inner cells, below their drain bars, so that the end cells' return passes them
foreach n {2 3} {
    bridge [expr {[lindex $edge($n) 0] - $strap_gap}] 0 [expr {[lindex $edge($n) 1] + $strap_gap}] [expr {$bar_y - 2.0}]
}

# left: above the input section and beside it to the RF and LO side, under no part of Cdcb
set lo_x [expr {$drain_x - 3.0}]
mesh 0 [expr {$drain_height + 1.5}] [expr {$g1x1 - 2.0}] $mesh_top
mesh 0 0 [expr {$lo_x - 2.0}] $drain_height
foreach x {1.0 26.0} {bridge $x $drain_height [expr {$x + 6.0}] [expr {$drain_height + 1.5}]}
bridge [expr {$g1x1 - 2.0}] $side_y1 $cell1_left $side_y2

# right: beside cell 4 and over the termination section to Rlt, Cbyp's substrate ties and the IF
# filter; Metal1 and Metal2 alone up to the ties (their own vias join them), Metal3 and Metal4 kept
# under the bias line
set right_x1 [expr {max($d4x2, $g4x2) + 2.0}]
set vb_y [expr {$mesh_top - 2.5}]
bridge $cell4_right $side_y1 $right_x1 $side_y2
lassign [at xdrain VSS] rlt_x1 - rlt_x2 -
set drain_end [expr {$drain_x + $drain_width}]
mesh $right_x1 [expr {$drain_height + 1.5}] [expr {$drain_end + 1.5}] [expr {$vb_y - 1.8}]
mesh [expr {$drain_end + 1.5}] 0 $if_x [expr {$vb_y - 1.8}]
rect m1 $rlt_x1 0 [expr {$drain_end + 2.0}] 2.0
rect m2 $rlt_x1 0 [expr {$drain_end + 2.0}] 2.0
lassign [at xgate VSS] x1 - - -
set ties_x1 [expr {$x1 - 8.0}]
rect m1 $ties_x1 [expr {$vb_y - 1.8}] [expr {$gate_width - 1.0}] [expr {$gate_y + 1.5}]
rect m2 $ties_x1 [expr {$vb_y - 1.8}] [expr {$gate_width - 1.0}] [expr {$gate_y + 1.5}]

# the bias generator's return: Metal2 alone along the bottom edge under the IF filter, since Metal1
# beside it would add a loop to the extracted VSS network
lassign [at xbias VSS] x1 y1 x2 y2
rect m2 [expr {$if_x - 2.0}] 0.3 $x2 1.8
rect m2 $x1 0 $x2 $y2

# vss pins beside the cells' leads, the ports and the grounded coils
set middle_23 [expr {($c(2) + $c(3)) / 2}]
edge_pin VSS m2 [expr {$middle_23 - 4.0}] 0 [expr {$middle_23 + 4.0}] 2.0
dict set pins VSS_left [list m2 0 [expr {$mesh_top - 6.0}] 2.0 [expr {$mesh_top - 2.0}]]
dict set pins VSS_lo [list m2 [expr {$lo_x - 12.0}] 0 [expr {$lo_x - 8.0}] 2.0]
dict set pins VSS_hpi [list m2 [expr {$cell1_right + 1.0}] 0 [expr {$cell1_right + 5.0}] 2.0]
set middle_34 [expr {($c(3) + $c(4)) / 2}]
dict set pins VSS_34 [list m2 [expr {$middle_34 - 2.0}] 0 [expr {$middle_34 + 2.0}] 2.0]
dict set pins VSS_rlt [list m2 $rlt_x1 0 $rlt_x2 2.0]
dict set pins VSS_if [list m2 [expr {$if_x - 6.0}] 0 [expr {$if_x - 2.0}] 2.0]
dict set pins VSS_bias [list m2 $x1 0 $x2 2.0]

# vb: Metal3 from the gate line's pin down under it, along to the IF filter, up past it and along
# the top edge to the generator's pin
lassign [at xgate VB] gx1 gy1 gx2 gy2
lassign [at xbias VB] bx1 by1 bx2 by2
set vb_x [expr {$if_x - 4.0}]
set vb_top [expr {$top - 0.2}]
rect m3 $gx1 [expr {$vb_y - 1.0}] $gx2 $gy2
rect m3 $gx1 [expr {$vb_y - 1.0}] [expr {$vb_x + 2.0}] [expr {$vb_y + 1.0}]
rect m3 $vb_x [expr {$vb_y - 1.0}] [expr {$vb_x + 2.0}] $vb_top
rect m3 $vb_x [expr {$vb_top - 2.0}] [expr {$bx2 + 0.85}] $vb_top
rect m3 [expr {$bx1 - 0.85}] $by1 [expr {$bx2 + 0.85}] $vb_top

# ports: RF at Cdcb on the left edge; LO from the input section's pin down to the bottom edge; the
# coil pins of the high-pass and IF sections on the bottom edge; IF from the filter down beside it
edge_pin RF m6 {*}[at xgate RF]
lead rf m6 0.8 2.0
lassign [at xdrain LO] x1 y1 x2 y2
rect m6 $lo_x $y1 $x2 $y2
rect m6 $lo_x 0 [expr {$drain_x + 0.8}] $y2
edge_pin LO m6 $lo_x 0 $drain_x 2.0
lead lo m6 [expr {$y2 - 1.0}] [expr {$drain_x + 0.8 - $lo_x}]
lead lo m6 [expr {$x2 - $lo_x}] 2.0
edge_pin HPI m6 {*}[at xdrain HPI]
lead hpi m6 2.2 2.0
edge_pin HPT m6 {*}[at xdrain HPT]
lead hpt m6 2.2 2.0
edge_pin IFM m6 {*}[at xif IFM]
lead ifm m6 2.0 3.0
edge_pin IFO m6 {*}[at xif IFO]
lead ifo m6 3.0 3.0
lassign [at xif IF] x1 y1 x2 y2
set if_wire [expr {$x2 - 0.8}]
rect m6 $x1 $y1 [expr {$if_wire + 3.0}] $y2
rect m6 $if_wire 0 [expr {$if_wire + 3.0}] $y2
edge_pin IF m6 $if_wire 0 [expr {$if_wire + 3.0}] 2.0
lead if m6 [expr {$if_wire + 3.0 - $x1}] 2.0
lead if m6 $y2 3.0
close $leads

# the generator's supply and code pins on the right edge
foreach name {VDD TRIM3 TRIM2 TRIM1 TRIM0} layer {m2 m3 m3 m3 m3} {
    dict set pins $name [linsert [at xbias $name] 0 $layer]
}

# the extraction takes a net's last label as its port: the second pin of each node first, the VSS
# pin between cells 2 and 3 last
foreach name {VSS_left VSS_lo VSS_hpi VSS_34 VSS_rlt VSS_if VSS_bias} {
    pin VSS {*}[dict get $pins $name]
}
foreach name {G2a G3a D2a D3a D4i} {
    pin [string range $name 0 1] {*}[dict get $pins $name]
}
foreach name {G2b G3b D2b D3b D4} {
    dict set pins [string range $name 0 1] [dict get $pins $name]
}
foreach name {RF LO IF VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 G1 G2 G3 G4 D1 D2 D3 D4 HPI HPT IFM IFO} {
    pin $name {*}[dict get $pins $name]
}

save ossel_core
gds write ossel_core
quit -noprompt
