* gate termination: impedance into G4 from 6 to 30 GHz, VB held by a source, G1 at 0 V
xdut rf g1 g4 vb 0 ossel_gate_line
rrf rf 0 50
vg1 g1 0 dc 0
vvb vb 0 dc 0.62
ig4 0 g4 dc 0 ac 1

.control
ac lin 5 6g 30g
let zr = real(v(g4))
let zi = imag(v(g4))
let term_r_ohm = zr[0]
let term_r_18g_ohm = zr[2]
let term_r_30g_ohm = zr[4]
let term_x_6g_ohm = zi[0]
print term_r_ohm term_r_18g_ohm term_r_30g_ohm term_x_6g_ohm
.endc
.end
