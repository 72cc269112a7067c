* pump_cells: LO power taken by each cell at 5, 17 and 29 GHz, LO alone; reads device currents, so schematic only
.include ../circuit/ossel_mixer.spice
.param code=8 frf=18g flo=17g prf=-300 plo=4
.include mixer_ports.inc
.save v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
.save @n.xdut.xcore.xcell1.xm.nsg13_lv_nmos[ids] @n.xdut.xcore.xcell2.xm.nsg13_lv_nmos[ids]
.save @n.xdut.xcore.xcell3.xm.nsg13_lv_nmos[ids] @n.xdut.xcore.xcell4.xm.nsg13_lv_nmos[ids]

.control
foreach lo 5 17 29
  let fl = $lo*1e9
  let fr = fl + 1e9
  alterparam frf = $&fr
  alterparam flo = $&fl
  reset
  tran 0.5p 4n 0 1p
  write pump_cells_$lo
  destroy all
end
.endc
.end
