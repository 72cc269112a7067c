* conversion: loss from 6 to 30 GHz, IF leakage and the drain line's DC
.include ../circuit/ossel_mixer.spice
.param code=8 frf=18g flo=17g prf=-33 plo=4
.include mixer_ports.inc
.save v(if) v(lo) v(xdut.d4) v(xdut.xcore.xdrain_ltm)

.control
foreach rf 6 12 18 24 30
  let fr = $rf*1e9
  let fl = fr - 1e9
  alterparam frf = $&fr
  alterparam flo = $&fl
  reset
  tran 0.5p 7n 0 1p
  write conversion_$rf
  destroy all
end
.endc
.end
