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
  * largest step: a sixtieth of the LO period, down to 0.5 ps steps, 1 to 2 ps (bench/mixer_runs.py, max_step)
  let tm = floor(2e12/(60*fl))/2
  if tm > 2
    let tm = 2
  end
  if tm < 1
    let tm = 1
  end
  let tmax = tm*1e-12
  tran 0.5p 6n 0 $&tmax
  write stress_$lo
  destroy all
end
.endc
.end
