* match: RF return loss and LO-to-RF isolation, RF 6 to 30 GHz in 3 GHz steps, LO applied
.include ../circuit/ossel_mixer.spice
.param code=8 frf=18g flo=17g prf=-33 plo=4
.include mixer_ports.inc
.include rf_options.inc
.save v(rf) i(vrf)

.control
foreach rf 6 9 12 15 18 21 24 27 30
  let fr = $rf*1e9
  let fl = fr - 1e9
  alterparam frf = $&fr
  alterparam flo = $&fl
  reset
  tran 0.5p 4n 0 1p
  write match_$rf
  destroy all
end
.endc
.end
