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
  * largest step: a sixtieth of the LO period, down to 0.5 ps steps, 1 to 2 ps (bench/mixer_runs.py, max_step)
  let tm = floor(2e12/(60*fl))/2
  if tm > 2
    let tm = 2
  end
  if tm < 1
    let tm = 1
  end
  let tmax = tm*1e-12
  tran 0.5p 4n 0 $&tmax
  write match_$rf
  destroy all
end
.endc
.end
