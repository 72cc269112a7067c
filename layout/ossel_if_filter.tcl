set block ossel_if_filter
source [file join [file dirname [info script]] common.tcl]
load ossel_if_filter -silent
units microns

device ossel_if_filter_unit cap_cmim {w 30 l 30 doports 0}

proc unit {c r} {
    getcell ossel_if_filter_unit child 0 0 parent [expr {15.6 + 31.8 * $c}] [expr {15.6 + 31.8 * $r}]
}

# cif: the left column, top plates joined (IFM), bottom plates on VSS
unit 0 0
unit 0 1
rect m5 0 0 31.2 63.0
rect m6 0.8 0.8 30.4 62.2
rect m6 27.4 0 30.4 0.8

# cifo: the rest of the 3 by 2 grid but its bottom middle, top plates joined (IF), bottom plates (IFO)
unit 1 1
unit 2 1
unit 2 0
rect m5 31.8 31.8 94.8 63.0
rect m5 63.6 0 94.8 31.8
rect m6 32.6 32.6 94.0 62.2
rect m6 64.4 0.8 94.0 32.6
rect m6 94.0 14.6 94.8 16.6

# ifo via in the free place
rect m5 57.0 0 63.6 4.0
stack 58.3 0.32 60.7 2.68 5 6

# vss: substrate ties at the left edge, stacked up to the Cif plates
rect m1 0 16.0 2.6 47.0
rect m2 0 16.0 2.6 47.0
for {set y 16.5} {$y < 46.0} {set y [expr {$y + 6.0}]} {
    box values 0.4 $y 0.7 [expr {$y + 2.0}]
    sg13g2::subconn_draw
    stack 1.1 $y 2.4 [expr {$y + 2.0}] 1 5
}

# ports, in the schematic's order
pin IFM m6 27.4 0 30.4 2.0
pin IFO m6 57.98 0 61.02 3.0
pin IF m6 92.8 14.6 94.8 16.6
pin VSS m2 0 30.5 2.0 32.5

save ossel_if_filter
gds write ossel_if_filter
quit -noprompt
