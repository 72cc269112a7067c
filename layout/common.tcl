# drawing helpers shared by the block scripts; each script sets block to its own cell first

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# metal lo to metal hi over one via area; TopMetal1 reaches 0.32 um past a TopVia1
proc stack {x1 y1 x2 y2 lo hi} {
    for {set i $lo} {$i <= $hi} {incr i} {
        set g [expr {$i == 6 && $lo < 6 ? 0.32 : 0.1}]
        rect m$i [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
    }
    for {set i $lo} {$i < $hi} {incr i} {
        rect via$i $x1 $y1 $x2 $y2
    }
}

# one kit device drawn into a child cell of its own; the generators draw at the origin
proc device {name generator parameters} {
    file delete -force $name.mag
    load $name -silent
    box values 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $parameters]
    save $name
    load $::block -silent
    units microns
}

proc place {name x y {orient 0}} {
    box values 0 0 0 0
    getcell $name $orient child 0 0 parent $x $y
    select clear
}
