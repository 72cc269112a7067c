* if filter: loss at 1 GHz and rejection at 5 GHz between 50 ohm with its coils, dc resistance to VSS
.include ../circuit/ossel_coil.spice

* from a 50 ohm source at D4 into 50 ohm at IF, coils as in ossel_mixer
vs s 0 dc 0 ac 2
rs s d4 50
xlif1 d4 ifm ossel_coil l=5n
xlifdc ifm 0 ossel_coil l=9.5n
xlif2 ifm ifo ossel_coil l=2n
xdut ifm ifo if 0 ossel_if_filter
rif if 0 50

* dc path of the rectified LO current, from D4 to VSS
idc 0 d4d dc 1m
xlif1d d4d ifmd ossel_coil l=5n
xlifdcd ifmd 0 ossel_coil l=9.5n
xlif2d ifmd ifod ossel_coil l=2n
xdutd ifmd ifod ifd 0 ossel_if_filter
rifd ifd 0 50

.control
op
let if_dc_r_ohm = v(d4d) / 1m
print if_dc_r_ohm
ac lin 1 1g 1g
let if_loss_1g_db = -db(v(if))
print if_loss_1g_db
ac lin 1 5g 5g
let if_reject_5g_db = -db(v(if))
print if_reject_5g_db
.endc
.end
