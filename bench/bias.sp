* bias: VB at every code, its steps and range, and the supply power at code 1000
* a failed operating point leaves no figure: each op runs in a fresh plot and VB is kept only if
* that op produced it, with the transient fallback off (optran step size 0)
* pmos_margin_mv reads devices inside ossel_bias, so it needs the schematic once the block is drawn

.csparam vdd={vdd}

xbias vddi 0 t3 t2 t1 t0 vb ossel_bias

* supply: dc value for the operating points, a 2 us ramp for the transient;
* vmeas is the ammeter (positive into the block)
vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
vmeas vdd vddi 0

* TRIM pins: sources with real edges through 1 kohm (the dc value is set per code by alter)
vt3 t3s 0 dc 0 pwl(0 0 2u {vdd})
vt2 t2s 0 dc 0 pwl(0 0 2u 0)
vt1 t1s 0 dc 0 pwl(0 0 2u 0)
vt0 t0s 0 dc 0 pwl(0 0 2u 0)
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k

* load on VB: the gate line's feed resistor (200 kohm rppd) and its bypass cap (4 x 1.26 pF)
xrfeed vb vbl 0 rppd w=0.5u l=384u b=0
xcl1 vbl 0 cap_cmim w=28u l=30u
xcl2 vbl 0 cap_cmim w=28u l=30u
xcl3 vbl 0 cap_cmim w=28u l=30u
xcl4 vbl 0 cap_cmim w=28u l=30u

.save v(vb) i(vmeas) v(xbias.pg)

.control
optran 1 1 1 0 10u 0
setplot const
let vbs = vector(16)*0 - 1
let pm = vector(4)*0 - 1
let pgon = 0
let k = 0
set nfail = 0
while k < 16
  let v3 = floor(k/8)*vdd
  let v2 = (floor(k/4) - 2*floor(k/8))*vdd
  let v1 = (floor(k/2) - 2*floor(k/4))*vdd
  let v0 = (k - 2*floor(k/2))*vdd
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  op
  set vbstr = "$&v(vb)"
  strcmp isempty "$vbstr" ""
  if $isempty = 0
    echo "ERROR: operating point failed at code $&k"
    set nfail = 1
  else
    let const.vbs[const.k] = v(vb)
    if k = 8
      let const.pgon = vdd - v(xbias.pg)
    end
    if k = 15
      let const.pm[0] = @n.xbias.xmp2.nsg13_lv_pmos[vds] - @n.xbias.xmp2.nsg13_lv_pmos[vdss]
      let const.pm[1] = @n.xbias.xmp3.nsg13_lv_pmos[vds] - @n.xbias.xmp3.nsg13_lv_pmos[vdss]
      let const.pm[2] = @n.xbias.xmp4.nsg13_lv_pmos[vds] - @n.xbias.xmp4.nsg13_lv_pmos[vdss]
      let const.pm[3] = @n.xbias.xmp6.nsg13_lv_pmos[vds] - @n.xbias.xmp6.nsg13_lv_pmos[vdss]
    end
  end
  destroy all
  setplot const
  let k = k + 1
end

if $nfail = 0
  let k = 0
  while k < 16
    let b3 = floor(k/8)
    let b2 = floor(k/4) - 2*floor(k/8)
    let b1 = floor(k/2) - 2*floor(k/4)
    let b0 = k - 2*floor(k/2)
    let vk = vbs[k]
    echo "vb_$&b3$&b2$&b1$&b0 = $&vk"
    let k = k + 1
  end
  let steps = vector(15)
  let k = 0
  while k < 15
    let steps[k] = 1000*(vbs[k+1] - vbs[k])
    let k = k + 1
  end
  let smin = vecmin(steps)
  let smax = vecmax(steps)
  let rng = 1000*(vbs[15] - vbs[0])
  let vdef = vbs[8]
  echo "step_min_mv = $&smin"
  echo "step_max_mv = $&smax"
  echo "range_mv = $&rng"
  echo "vb_default = $&vdef"
  let pmin = 1000*vecmin(pm)
  echo "pmos_margin_mv = $&pmin"
else
  echo "ERROR: code sweep incomplete, no VB figures printed"
end

* supply power at code 1000 from a transient that starts the generator from VDD = 0
alter vt3 dc = $&vdd
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
tran 20n 20u
meas tran iavg avg i(vmeas) from=15u to=20u
meas tran vbend find v(vb) at=20u
meas tran pgend find v(xbias.pg) at=20u
* the mirror gate sits near VDD only in the zero-current state, so a stuck generator gives no power
let running = (const.pgon gt 0.2) * ((vdd - pgend) gt 0.2)
if running = 0
  echo "no start: the mirror gate is within 0.2 V of VDD, so the generator carries no current"
end
if $nfail = 0 & running > 0
  let vref = const.vbs[8]
  let verr = abs(vbend - vref)
  if verr < 0.01*vref
    let pw = 1e6*vdd*iavg
    if pw > 0
      echo "power_uw = $&pw"
    else
      echo "ERROR: supply current has the wrong sign"
    end
  else
    echo "not settled: VB at 20 us is not within 1 % of its operating value, so no power figure"
  end
end
.endc
.end
