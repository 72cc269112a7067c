set block ossel_gate_line
source [file join [file dirname [info script]] common.tcl]
load ossel_gate_line -silent
# gap between Cdcb and the termination row: the four cells at the coils' pin pitch (doc/design_note.rst, coil footprints)
set gap 262.7
units microns

set pad 3.9
device ossel_gate_line_unit cap_cmim {w 30 l 30 doports 0}
device ossel_gate_line_pad cap_cmim [list w $pad l $pad doports 0]
device ossel_gate_line_rterm rppd {w 5 l 0.63 bar 0 guard 0 doports 0}
device ossel_gate_line_rfeed rppd {w 0.5 l 20 bar 0 guard 0 doports 0}
units microns

# cdcb: three units in a row on one Metal5 plate (G1), top plates joined on TopMetal1 (RF)
foreach c {0 1 2} {
    place ossel_gate_line_unit [expr {15.6 + 31.8 * $c}] 15.6
}
rect m5 0 0 94.8 31.2
rect m6 0.8 0.8 94.0 30.4
rect m6 0 14.6 0.8 16.6
rect m5 94.8 0 99.0 3.4
stack 96.4 0.4 98.6 2.6 5 6
rect m6 95.68 0 99.0 2.92

# termination row: Rterm, Rfeed and the G4 padding in the first place, Cbyp's five units in a row
# beside it, top plates joined on TopMetal1 (GT), bottom plates on one Metal5 plate (VSS)
set x0 [expr {99.0 + $gap}]
foreach c {1 2 3 4 5} {
    place ossel_gate_line_unit [expr {$x0 + 15.6 + 31.8 * $c}] 15.6
}
set x1 [expr {$x0 + 31.8 * 6}]
rect m5 [expr {$x0 + 31.8}] 0 [expr {$x1 - 0.6}] 31.2
rect m6 [expr {$x0 + 32.6}] 0.8 [expr {$x1 - 1.4}] 30.4

# rterm, G4 head down to the pin, GT head up to Cbyp
place ossel_gate_line_rterm [expr {$x0 + 3.0}] 6.0
rect m1 [expr {$x0 + 0.52}] 2.9 [expr {$x0 + 5.48}] 5.56
rect m2 [expr {$x0 + 0.57}] 2.9 [expr {$x0 + 5.43}] 5.6
stack [expr {$x0 + 0.7}] 3.0 [expr {$x0 + 5.3}] 4.6 1 6
rect m6 [expr {$x0}] 0 [expr {$x0 + 5.62}] 4.92
rect m1 [expr {$x0 + 0.52}] 6.44 [expr {$x0 + 5.48}] 9.1
rect m2 [expr {$x0 + 0.57}] 6.4 [expr {$x0 + 5.43}] 9.1
stack [expr {$x0 + 0.7}] 7.4 [expr {$x0 + 5.3}] 9.0 1 6
rect m6 [expr {$x0}] 7.08 [expr {$x0 + 8.0}] 30.4
rect m6 [expr {$x0}] 26.4 [expr {$x0 + 32.6}] 30.4

# g4 padding, bottom plate joined to Cbyp's on Metal5
set px [expr {$x0 + 7.0 + $pad / 2}]
set py [expr {0.9 + $pad / 2}]
place ossel_gate_line_pad $px $py
rect m6 [expr {$x0 + 5.62}] [expr {$py - $pad / 2 + 0.2}] [expr {$px - $pad / 2 + 0.2}] [expr {$py + $pad / 2 - 0.2}]
rect m5 [expr {$px + $pad / 2}] 0.3 [expr {$x0 + 31.8}] 2.3

# rfeed, GT head to the TopMetal1 column, VB head down to the pin on Metal3
place ossel_gate_line_rfeed [expr {$x0 + 14.5}] 20.0
rect m2 [expr {$x0 + 6.0}] 29.9 [expr {$x0 + 14.7}] 30.5
stack [expr {$x0 + 6.0}] 29.0 [expr {$x0 + 7.6}] 30.5 2 6
rect m2 [expr {$x0 + 13.5}] 9.4 [expr {$x0 + 15.5}] 10.0
stack [expr {$x0 + 13.6}] 9.5 [expr {$x0 + 15.4}] 9.9 2 3
rect m3 [expr {$x0 + 13.5}] 0 [expr {$x0 + 15.5}] 10.0

# vss: substrate ties under Cbyp's bottom row, stacked up to the Metal5 plates
rect m1 [expr {$x0 + 32.0}] 0 [expr {$x1 - 0.8}] 2.0
rect m2 [expr {$x0 + 32.0}] 0 [expr {$x1 - 0.8}] 2.0
for {set x [expr {$x0 + 33.0}]} {$x < $x1 - 3.0} {set x [expr {$x + 6.0}]} {
    box values $x 0.4 [expr {$x + 2.0}] 0.7
    sg13g2::subconn_draw
    stack $x 1.1 [expr {$x + 2.0}] 1.7 1 5
}

# ports, in the schematic's order
pin RF m6 0 14.6 2.0 16.6
pin G1 m6 95.68 0 99.0 2.92
pin G4 m6 [expr {$x0}] 0 [expr {$x0 + 5.62}] 2.0
pin VB m3 [expr {$x0 + 13.5}] 0 [expr {$x0 + 15.5}] 2.0
pin VSS m2 [expr {$x0 + 40.0}] 0 [expr {$x0 + 44.0}] 2.0

save ossel_gate_line
gds write ossel_gate_line
quit -noprompt
