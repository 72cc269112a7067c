set block ossel_drain_line
source [file join [file dirname [info script]] common.tcl]
load ossel_drain_line -silent
# gap between the input and termination high-pass sections: the four cells at the coils' pin pitch (doc/design_note.rst, coil footprints)
set gap 257.6
units microns

set outer 19.1
set inner 17.35
device ossel_drain_line_outer cap_cmim [list w $outer l $outer doports 0]
device ossel_drain_line_inner cap_cmim [list w $inner l $inner doports 0]
device ossel_drain_line_rlt rppd {w 5 l 0.61 bar 0 guard 0 doports 0}
units microns

# plate sizes: Metal5 0.6 um past the MIM, TopMetal1 0.2 um inside it
set po [expr {$outer + 1.2}]
set pi [expr {$inner + 1.2}]
set height $po

proc plate {x1 y1 side} {
    rect m6 [expr {$x1 + 0.8}] [expr {$y1 + 0.8}] [expr {$x1 + $side - 0.8}] [expr {$y1 + $side - 0.8}]
}

# hpin: outer capacitor (LO) at the left, inner (D1) at the right, top-aligned on one Metal5 plate (HPI);
# the HPI via sits between their top plates
set hx [expr {$po - 0.8 + 1.64}]
set ix [expr {$hx + 2.0 + 1.64 - 0.8}]
set w1 [expr {$ix + $pi}]
place ossel_drain_line_outer [expr {$po / 2}] [expr {$po / 2}]
place ossel_drain_line_inner [expr {$ix + $pi / 2}] [expr {$height - $pi / 2}]
rect m5 0 0 $w1 $height
plate 0 0 $po
plate $ix [expr {$height - $pi}] $pi
rect m6 0 [expr {$po / 2 - 1.0}] 0.8 [expr {$po / 2 + 1.0}]
stack [expr {$hx + 0.32}] 0.32 [expr {$hx + 1.68}] 1.9 5 6
rect m6 $hx 0 [expr {$hx + 2.0}] 2.22
set d1 [expr {$w1 - 0.8}]
rect m6 [expr {$d1 - 2.0}] [expr {$height - 0.8}] $d1 $height

# hpterm: inner capacitor (D4) at the left, outer (LTM) at the right, Rlt beyond it to VSS
set x0 [expr {$w1 + $gap}]
set tx [expr {$x0 + $pi - 0.8 + 1.64}]
set ox [expr {$tx + 2.0 + 1.64 - 0.8}]
set w2 [expr {$ox + $po}]
place ossel_drain_line_inner [expr {$x0 + $pi / 2}] [expr {$height - $pi / 2}]
place ossel_drain_line_outer [expr {$ox + $po / 2}] [expr {$po / 2}]
rect m5 $x0 0 $w2 $height
plate $x0 [expr {$height - $pi}] $pi
plate $ox 0 $po
rect m6 [expr {$x0 + 0.8}] [expr {$height - 0.8}] [expr {$x0 + 2.8}] $height
stack [expr {$tx + 0.32}] 0.32 [expr {$tx + 1.68}] 1.9 5 6
rect m6 $tx 0 [expr {$tx + 2.0}] 2.22

# rlt, LTM head up to the outer top plate, VSS head down to the substrate ties
set rx [expr {$w2 + 0.72 + 2.4}]
place ossel_drain_line_rlt $rx 6.0
rect m1 [expr {$rx - 2.48}] 6.44 [expr {$rx + 2.48}] 9.1
rect m2 [expr {$rx - 2.43}] 6.4 [expr {$rx + 2.43}] 9.1
stack [expr {$rx - 2.3}] 7.4 [expr {$rx + 2.3}] 9.0 1 6
rect m6 [expr {$w2 - 0.8}] 7.08 [expr {$rx + 2.62}] 9.32
rect m1 [expr {$rx - 2.48}] 0 [expr {$rx + 2.48}] 5.56
rect m2 [expr {$rx - 2.43}] 0 [expr {$rx + 2.43}] 5.6
box values [expr {$rx - 2.2}] 0.4 [expr {$rx + 2.2}] 0.7
sg13g2::subconn_draw
stack [expr {$rx - 2.2}] 1.2 [expr {$rx + 2.2}] 4.6 1 2

# ports, in the schematic's order
pin LO m6 0 [expr {$po / 2 - 1.0}] 2.0 [expr {$po / 2 + 1.0}]
pin HPI m6 $hx 0 [expr {$hx + 2.0}] 2.22
pin D1 m6 [expr {$d1 - 2.0}] [expr {$height - 2.0}] $d1 $height
pin D4 m6 [expr {$x0 + 0.8}] [expr {$height - 2.0}] [expr {$x0 + 2.8}] $height
pin HPT m6 $tx 0 [expr {$tx + 2.0}] 2.22
pin VSS m2 [expr {$rx - 2.43}] 0 [expr {$rx + 2.43}] 2.0

save ossel_drain_line
gds write ossel_drain_line
quit -noprompt
