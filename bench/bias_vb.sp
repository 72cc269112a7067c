* bias_vb: VB at code 1000 against the corner's best gate bias with the LO on
* the generator alone, VB loaded as in the core by Rfeed into Cbyp (an analog configuration simulates
* only its listed cells, so the gate line's values are drawn here as kit rppd and cap_cmim)

.csparam vdd={vdd}
.csparam vb_best={vb_best}

xbias vdd 0 trim3 trim2 trim1 trim0 vb ossel_bias

vdd vdd 0 dc {vdd}
vt3 t3s 0 dc {vdd}
rt3 t3s trim3 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* rfeed and cbyp of ossel_gate_line
xrfeed vb gt 0 rppd w=0.5u l=20u b=0
xcbyp1 gt 0 cap_cmim w=30u l=30u
xcbyp2 gt 0 cap_cmim w=30u l=30u
xcbyp3 gt 0 cap_cmim w=30u l=30u
xcbyp4 gt 0 cap_cmim w=30u l=30u
xcbyp5 gt 0 cap_cmim w=30u l=30u

* newton's first guess in the running state; the check below refuses the zero-current state
.nodeset v(xbias.pg)={vdd-0.45} v(xbias.n1)=0.35 v(vb)=0.6

.control
optran 1 1 1 0 10u 0
op
set vbstr = "$&v(vb)"
strcmp isempty "$vbstr" ""
if $isempty = 0
  echo "ERROR: operating point failed"
else
  let pgon = vdd - v(xbias.pg)
  if pgon < 0.2
    echo "no start: the mirror gate is within 0.2 V of VDD"
  else
    let vdef = v(vb)
    let off = 1000*(v(vb) - vb_best)
    echo "vb_default = $&vdef"
    echo "vb_offset_mv = $&off"
  end
end
.endc
.end
