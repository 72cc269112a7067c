* cell_inner_cap: gate and drain node capacitance of ossel_cell_inner at 1 GHz
xdut gp dp 0 ossel_cell_inner
.include ../circuit/ossel_coil.spice
.include cell_cap.inc
.end
