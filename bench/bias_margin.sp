* bias_margin: smallest Vds - Vdsat of the PMOS current sources at code 1111, where VB is highest
* reads device parameters inside ossel_bias, so it runs on the schematic only
.include ../circuit/ossel_mixer.spice

.csparam vdd={vdd}

vdd vdd 0 dc {vdd}
vt3 t3s 0 dc {vdd}
vt2 t2s 0 dc {vdd}
vt1 t1s 0 dc {vdd}
vt0 t0s 0 dc {vdd}
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k

* RF and LO off through 50 ohm, IF into 50 ohm
vrf rfs 0 dc 0
rrf rfs rf 50
vlo los 0 dc 0
rlo los lo 50
rif if 0 50

xdut rf lo if vdd 0 trim3 trim2 trim1 trim0 ossel_mixer

.control
optran 1 1 1 0 10u 0
op
set vbstr = "$&v(xdut.xcore.vb)"
strcmp isempty "$vbstr" ""
if $isempty = 0
  echo "ERROR: operating point failed at code 1111"
else
  let pgon = vdd - v(xdut.xcore.xbias.pg)
  if pgon < 0.2
    echo "no start: the mirror gate is within 0.2 V of VDD"
  else
    let pm = vector(4)
    let pm[0] = @n.xdut.xcore.xbias.xmp2.nsg13_lv_pmos[vds] - @n.xdut.xcore.xbias.xmp2.nsg13_lv_pmos[vdss]
    let pm[1] = @n.xdut.xcore.xbias.xmp3.nsg13_lv_pmos[vds] - @n.xdut.xcore.xbias.xmp3.nsg13_lv_pmos[vdss]
    let pm[2] = @n.xdut.xcore.xbias.xmp4.nsg13_lv_pmos[vds] - @n.xdut.xcore.xbias.xmp4.nsg13_lv_pmos[vdss]
    let pm[3] = @n.xdut.xcore.xbias.xmp6.nsg13_lv_pmos[vds] - @n.xdut.xcore.xbias.xmp6.nsg13_lv_pmos[vdss]
    let pmin = 1000*vecmin(pm)
    echo "pmos_margin_mv = $&pmin"
  end
end
.endc
.end
