* stress: peak voltage on every terminal pair of every cell at 7 dBm of LO
.include ../circuit/ossel_mixer.spice
.param code=8 frf=6g flo=5g prf=-33 plo=7
.include mixer_ports.inc
.save v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)

.control
foreach lo 5 11 29
  let fl = $lo*1e9
  let fr = fl + 1e9
  alterparam frf = $&fr
  alterparam flo = $&fl
  reset
  tran 0.5p 6n 0 1p
  write stress_$lo
  destroy all
end
.endc
.end
