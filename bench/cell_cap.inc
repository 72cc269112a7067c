* node capacitance of one cell at its operating bias, from its terminal currents
* gate at vb through a large rppd, drain at 0 V through the drain coil; each side driven through
* 50 ohm and 10 pF in turn, and the 2 x 2 admittance solved from the two runs

vgb gb 0 dc {vb}
xrbias gb g 0 rppd w=0.5u l=200u b=0
vgs gs 0 dc 0 ac 1
rgs gs gc 50
cgs gc g 10p
vgpin g gp dc 0

xld d 0 ossel_coil l=0.248n f=17g
vds ds 0 dc 0 ac 0
rds ds dc 50
cds dc d 10p
vdpin d dp dc 0

.control
ac lin 1 1g 1g
alter vgs acmag = 0
alter vds acmag = 1
ac lin 1 1g 1g
let vg1 = ac1.v(gp)
let vd1 = ac1.v(dp)
let ig1 = ac1.i(vgpin)
let id1 = ac1.i(vdpin)
let vg2 = v(gp)
let vd2 = v(dp)
let ig2 = i(vgpin)
let id2 = i(vdpin)
let det = vg1*vd2 - vg2*vd1
let ygg = (ig1*vd2 - ig2*vd1)/det
let ydd = (id2*vg1 - id1*vg2)/det
let gate_ff = imag(ygg)/(2*pi*1e9)*1e15
let drain_ff = imag(ydd)/(2*pi*1e9)*1e15
print gate_ff
print drain_ff
.endc
