* noise, second run: .noise at 16 frozen points of the last lo period of bench/noise.sp's transient,
* loaded from its rawfile
.include ../circuit/ossel_mixer.spice
.param code=8 frf=18g flo=17g prf=-33 plo=4
.include mixer_ports.inc

.include noise_holds.inc

* klu has no .noise
.options sparse

.control
load noise_tran
set tranplot = $curplot

* frozen points: drains and gates held at 16 phases of the last lo period,
* load and rf source noiseless (the post adds the source's share)
foreach node d1 d2 d3 d4 g1 g2 g3 g4
  alter rh$node = 1m
end
alter rrf noisy = 0
alter rif noisy = 0
alter vrf acmag = 1
let period = 1/17e9
* the phases count back from the loaded transient's own last point
let tend = time[length(time) - 1]
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  setplot $tranplot
  let at = tend - period + $k*period/16
  foreach node d1 d2 d3 d4 g1 g2 g3 g4
    unlet held
    meas tran held find v(xdut.$node) at=$&at > /dev/null
    alter vh$node dc = $&held
  end
  noise v(if) vrf lin 1 1g 1g
  foreach node d1 d2 d3 d4 g1 g2 g3 g4
    let held_$node = @vh{$node}[dc]
  end
  write noise_$k onoise_spectrum held_d1 held_d2 held_d3 held_d4 held_g1 held_g2 held_g3 held_g4
end
.endc
.end
