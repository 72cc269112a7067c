* bias: VB at every code, its steps and range, its supply sensitivity and the supply power at code 1000
* VB loaded by the whole mixer, RF and LO off; a failed operating point leaves no figure: each op runs
* in a fresh plot and VB is kept only if that op produced it, with the transient fallback off
.include ../circuit/ossel_mixer.spice

.csparam vdd={vdd}

* supply: dc value for the operating points, a 2 us ramp for the transient;
* vmeas is the ammeter (positive into the mixer, whose VDD feeds only the generator)
vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
vmeas vdd vddi 0

* TRIM pins: sources with real edges through 1 kohm (the dc value is set per code by alter)
vt3 t3s 0 dc 0 pwl(0 0 2u {vdd})
vt2 t2s 0 dc 0 pwl(0 0 2u 0)
vt1 t1s 0 dc 0 pwl(0 0 2u 0)
vt0 t0s 0 dc 0 pwl(0 0 2u 0)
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

xdut rf lo if vddi 0 trim3 trim2 trim1 trim0 ossel_mixer

* the operating points and the 20 us transient solve with Sparse: on the redrawn core KLU failed
* three of the code sweep's operating points and took over 30 minutes on the transient, where Sparse
* takes 14 s for the whole deck (doc/failures.rst)
.options sparse

.save v(xdut.xcore.vb) i(vmeas) v(xdut.xcore.xbias_pg)

.control
optran 1 1 1 0 10u 0
setplot const
let vbs = vector(16)*0 - 1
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
  set vbstr = "$&v(xdut.xcore.vb)"
  strcmp isempty "$vbstr" ""
  if $isempty = 0
    echo "ERROR: operating point failed at code $&k"
    set nfail = 1
  else
    let const.vbs[const.k] = v(xdut.xcore.vb)
    if k = 8
      let const.pgon = vdd - v(xdut.xcore.xbias_pg)
    end
  end
  destroy all
  setplot const
  let k = k + 1
end

* supply sensitivity at code 1000: VDD and the TRIM3 level 0.1 V below the corner's
let vlow = vdd - 0.1
alter vdd dc = $&vlow
alter vt3 dc = $&vlow
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
let vblow = -1
let pglow = 0
op
set vbstr = "$&v(xdut.xcore.vb)"
strcmp isempty "$vbstr" ""
if $isempty = 0
  echo "ERROR: operating point failed at VDD less 0.1 V"
  set nfail = 1
else
  let const.vblow = v(xdut.xcore.vb)
  let const.pglow = vlow - v(xdut.xcore.xbias_pg)
end
destroy all
setplot const
alter vdd dc = $&vdd
alter vt3 dc = $&vdd

* the mirror gate sits near VDD only in the zero-current state, which gives no figure
if pgon < 0.2
  echo "no start: the mirror gate is within 0.2 V of VDD at code 1000"
  set nfail = 1
end
if pglow < 0.2
  echo "no start: the mirror gate is within 0.2 V of VDD at VDD less 0.1 V"
  set nfail = 1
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
  let sens = 1000*(vdef - vblow)/0.1
  echo "step_min_mv = $&smin"
  echo "step_max_mv = $&smax"
  echo "range_mv = $&rng"
  echo "vb_default = $&vdef"
  echo "vb_supply_mv_per_v = $&sens"
else
  echo "ERROR: code sweep incomplete, no VB figures printed"
end

* supply power at code 1000 from a transient that starts the generator from VDD = 0
tran 20n 20u
meas tran iavg avg i(vmeas) from=15u to=20u
meas tran vbend find v(xdut.xcore.vb) at=20u
meas tran pgend find v(xdut.xcore.xbias_pg) at=20u
let running = (vdd - pgend) gt 0.2
if running = 0
  echo "no start: the mirror gate is within 0.2 V of VDD at 20 us, so the generator carries no current"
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
