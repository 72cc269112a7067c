* drain sections: impedance into HPin and HPterm at 1 GHz, LO loss of HPin at 5, 17 and 29 GHz
.include ../circuit/ossel_coil.spice

* into HPin from D1, LO port in 50 ohm
xin loa hpia d1a d4a hpta 0 ossel_drain_line
rloa loa 0 50
xlia hpia 0 ossel_coil l=1.83n f=5g
xlta hpta 0 ossel_coil l=1.83n f=5g
vd1a d1a 0 dc 0 ac 1
vd4a d4a 0 dc 0

* into HPterm from D4
xterm lob hpib d1b d4b hptb 0 ossel_drain_line
rlob lob 0 50
xlib hpib 0 ossel_coil l=1.83n f=5g
xltb hptb 0 ossel_coil l=1.83n f=5g
vd1b d1b 0 dc 0
vd4b d4b 0 dc 0 ac 1

* lo through HPin from a 50 ohm source into 50 ohm at D1, coils at q = 10 at the LO frequency
xlo5 lo5 hpi5 d15 d45 hpt5 0 ossel_drain_line
vs5 s5 0 dc 0 ac 2
rs5 s5 lo5 50
rd15 d15 0 50
xli5 hpi5 0 ossel_coil l=1.83n f=5g
xlt5 hpt5 0 ossel_coil l=1.83n f=5g
vd45 d45 0 dc 0

xlo17 lo17 hpi17 d117 d417 hpt17 0 ossel_drain_line
vs17 s17 0 dc 0 ac 2
rs17 s17 lo17 50
rd117 d117 0 50
xli17 hpi17 0 ossel_coil l=1.83n f=17g
xlt17 hpt17 0 ossel_coil l=1.83n f=17g
vd417 d417 0 dc 0

xlo29 lo29 hpi29 d129 d429 hpt29 0 ossel_drain_line
vs29 s29 0 dc 0 ac 2
rs29 s29 lo29 50
rd129 d129 0 50
xli29 hpi29 0 ossel_coil l=1.83n f=29g
xlt29 hpt29 0 ossel_coil l=1.83n f=29g
vd429 d429 0 dc 0

.control
ac lin 1 1g 1g
let hpin_z1g_ohm = mag(1 / i(vd1a))
let hpterm_z1g_ohm = mag(1 / i(vd4b))
print hpin_z1g_ohm hpterm_z1g_ohm
ac lin 1 5g 5g
let hpin_loss_5g_db = -db(v(d15))
print hpin_loss_5g_db
ac lin 1 17g 17g
let hpin_loss_17g_db = -db(v(d117))
print hpin_loss_17g_db
ac lin 1 29g 29g
let hpin_loss_29g_db = -db(v(d129))
print hpin_loss_29g_db
.endc
.end
