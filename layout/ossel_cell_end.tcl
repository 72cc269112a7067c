set block ossel_cell_end
# device and padding as in circuit/ossel_cell_end.spice, where each size has its reason
set fingers 16
set gate_pad {4.65 4.65}
set drain_pad {}
# drain stack: metal2 to metal5 block and topmetal widths; a 4.9 um block goes over the drain row
set drain_stack {4.5 4.0}
source [file join [file dirname [info script]] ossel_cell.tcl]
