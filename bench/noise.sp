* noise: dsb noise figure at 18 GHz, an estimate from .noise at 16 frozen points of the lo cycle
.include ../circuit/ossel_mixer.spice
.param code=8 frf=18g flo=17g prf=-33 plo=4
.include mixer_ports.inc
.save v(if) v(rfs) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4)

* hold each cell's drain and gate through 1 mH, open during the transient;
* the inner nodes of xdut are reached by their flat names
lhd1 xdut.d1 hd1 1m
lhd2 xdut.d2 hd2 1m
lhd3 xdut.d3 hd3 1m
lhd4 xdut.d4 hd4 1m
lhg1 xdut.g1 hg1 1m
lhg2 xdut.g2 hg2 1m
lhg3 xdut.g3 hg3 1m
lhg4 xdut.g4 hg4 1m
rhd1 hd1 sd1 1t noisy=0
rhd2 hd2 sd2 1t noisy=0
rhd3 hd3 sd3 1t noisy=0
rhd4 hd4 sd4 1t noisy=0
rhg1 hg1 sg1 1t noisy=0
rhg2 hg2 sg2 1t noisy=0
rhg3 hg3 sg3 1t noisy=0
rhg4 hg4 sg4 1t noisy=0
vhd1 sd1 0 dc 0
vhd2 sd2 0 dc 0
vhd3 sd3 0 dc 0
vhd4 sd4 0 dc 0
vhg1 sg1 0 dc 0
vhg2 sg2 0 dc 0
vhg3 sg3 0 dc 0
vhg4 sg4 0 dc 0

* klu has no .noise
.options sparse

.control
* large signal: lo on, rf tone for the conversion gain
tran 0.5p 10n 0 1p
write noise_tran
set tranplot = $curplot
delete all

* frozen points: drains and gates held at 16 phases of the last lo period,
* load and rf source noiseless (the post adds the source's share)
foreach node d1 d2 d3 d4 g1 g2 g3 g4
  alter rh$node = 1m
end
alter rrf noisy = 0
alter rif noisy = 0
alter vrf acmag = 1
let period = 1/17e9
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  setplot $tranplot
  let at = 10e-9 - period + $k*period/16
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
