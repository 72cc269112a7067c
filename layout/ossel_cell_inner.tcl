set block ossel_cell_inner
# device and padding as in circuit/ossel_cell_inner.spice, where each size has its reason
set fingers 40
set gate_pad {6.0 6.0}
set drain_pad {5.5 5.55}
source [file join [file dirname [info script]] ossel_cell.tcl]
