.include ossel_gate_line.spice
.include ossel_drain_line.spice
.include ossel_cell_end.spice
.include ossel_cell_inner.spice
.include ossel_if_filter.spice
.include ossel_bias.spice

.subckt ossel_core RF LO IF VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 G1 G2 G3 G4 D1 D2 D3 D4 HPI HPT IFM IFO
xgate RF G1 G4 VB VSS ossel_gate_line
xdrain LO HPI D1 D4 HPT VSS ossel_drain_line

* mixing cells, end cells at the line ends
xcell1 G1 D1 VSS ossel_cell_end
xcell2 G2 D2 VSS ossel_cell_inner
xcell3 G3 D3 VSS ossel_cell_inner
xcell4 G4 D4 VSS ossel_cell_end

xif IFM IFO IF VSS ossel_if_filter
xbias VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 VB ossel_bias
.ends ossel_core
