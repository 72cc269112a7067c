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
