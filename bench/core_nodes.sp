* core_nodes: small-signal capacitance in fF of each line node of the core at 18 GHz, the other line nodes held
.csparam vdd={vdd}
.param vg=0.62

xcore rf lo if vdd 0 t3 t2 t1 t0 g1 g2 g3 g4 d1 d2 d3 d4 hpi hpt ifm ifo ossel_core

* supply and code 1000
vvdd vdd 0 dc {vdd}
vt3 t3 0 dc {vdd}
vt2 t2 0 dc 0
vt1 t1 0 dc 0
vt0 t0 0 dc 0

* the series capacitors' far plates follow their line node, so Cdcb and the high-pass
* capacitors carry no current and only their plate loads count
erf rf 0 g1 0 1
ehpi hpi 0 d1 0 1
ehpt hpt 0 d4 0 1

* other ports and coil terminals open
rlo lo 0 1g
rif if 0 1g
rifm ifm 0 1g
rifo ifo 0 1g

* gates at their bias and drains at 0 V, each through its own probe source
vg1 g1 0 dc {vg} ac 0
vg2 g2 0 dc {vg} ac 0
vg3 g3 0 dc {vg} ac 0
vg4 g4 0 dc {vg} ac 0
vd1 d1 0 dc 0 ac 0
vd2 d2 0 dc 0 ac 0
vd3 d3 0 dc 0 ac 0
vd4 d4 0 dc 0 ac 0

.control
foreach node g1 g2 g3 g4 d1 d2 d3 d4
  alter v$node acmag = 1
  ac lin 1 18g 18g
  let ff = -1e15*imag(i(v$node))/(2*pi*18e9)
  echo "c_$node = $&ff"
  alter v$node acmag = 0
  destroy all
end
.endc
.end
