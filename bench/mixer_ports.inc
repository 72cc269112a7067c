* whole mixer between 50 ohm ports, code pins through 1 kohm
.param vdd=1.2
.param arf={2*sqrt(0.1*pow(10, prf/10))} alo={2*sqrt(0.1*pow(10, plo/10))}

vrf rfs 0 dc 0 sin(0 {arf} {frf})
rrf rfs rf 50
vlo los 0 dc 0 sin(0 {alo} {flo})
rlo los lo 50
rif if 0 50

vvdd vdd 0 dc {vdd}
vt3 t3s 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2s 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1s 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0s 0 dc {vdd*(code-2*floor(code/2))}
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k

xdut rf lo if vdd 0 trim3 trim2 trim1 trim0 ossel_mixer frf={frf} flo={flo}
