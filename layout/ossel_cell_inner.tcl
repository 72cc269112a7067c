set block ossel_cell_inner
# device and padding as in circuit/ossel_cell_inner.spice, where each size has its reason
set fingers 40
set gate_pad {5.45 5.45}
set drain_pad {5.15 5.2}
# drain stack: metal2 to metal5 block and topmetal as long as the drain bar, for 0.8 ohm
set drain_stack {19.64 19.64}
source [file join [file dirname [info script]] ossel_cell.tcl]
