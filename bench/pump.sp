* pump: LO alone at 5, 17 and 29 GHz, drain swing and LO match
.include ../circuit/ossel_mixer.spice
.param code=8 frf=18g flo=17g prf=-300 plo=4
.include mixer_ports.inc
.include rf_options.inc
.save v(lo) i(vlo) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)

.control
foreach lo 5 17 29
  let fl = $lo*1e9
  let fr = fl + 1e9
  alterparam frf = $&fr
  alterparam flo = $&fl
  reset
  tran 0.5p 4n 0 1p
  write pump_$lo
  destroy all
end
.endc
.end
