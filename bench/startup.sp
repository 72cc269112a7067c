* startup: time for VB to settle within 1 %, the worse of a 200 us supply ramp and the zero-current state
* two copies run in one transient: A ramps VDD and is timed from 99 % of VDD; B has VDD up and is
* held at zero current by .ic (without uic, so the held state is a DC solution) and released at 0
* the reference comes from a separate operating point; a generator that never starts prints no figure

.csparam vdd={vdd}
.param t99={0.99*200u}
.csparam t99={t99}

* ---- A: slow supply ramp ----
xa vdda 0 t3a 0 0 0 vba ossel_bias
vdda vdda 0 dc {vdd} pwl(0 0 200u {vdd})
vt3a t3as 0 dc {vdd} pwl(0 0 200u {vdd})
rt3a t3as t3a 1k
xrfa vba vbla 0 rppd w=0.5u l=384u b=0
xcla1 vbla 0 cap_cmim w=28u l=30u
xcla2 vbla 0 cap_cmim w=28u l=30u
xcla3 vbla 0 cap_cmim w=28u l=30u
xcla4 vbla 0 cap_cmim w=28u l=30u

* ---- B: zero-current state with VDD up ----
xb vddb 0 t3b t2b t1b t0b vbb ossel_bias
vddb vddb 0 dc {vdd}
vt3b t3bs 0 dc {vdd}
rt3b t3bs t3b 1k
rt2b t2b 0 1k
rt1b t1b 0 1k
rt0b t0b 0 1k
xrfb vbb vblb 0 rppd w=0.5u l=384u b=0
xclb1 vblb 0 cap_cmim w=28u l=30u
xclb2 vblb 0 cap_cmim w=28u l=30u
xclb3 vblb 0 cap_cmim w=28u l=30u
xclb4 vblb 0 cap_cmim w=28u l=30u
.ic v(xb.pg)={vdd} v(xb.dd)={vdd} v(xb.n1)=0 v(xb.ns)=0 v(xb.u)=0 v(xb.uc)=0 v(xb.w)=0
+ v(xb.src)=0 v(vbb)=0 v(vblb)=0

* The separate operating point is steered to the running state: without the start-up device the
* zero-current state is a valid DC solution too, and an op that landed there would make a stuck
* generator look settled. The nodeset values are only Newton's first guess.
.nodeset v(xa.pg)={vdd-0.45} v(xa.dd)={vdd-0.45} v(xa.n1)=0.35 v(xa.u)=0.55 v(xa.uc)=0.3
+ v(xa.w)=0.3 v(xa.src)=0.2 v(vba)=0.5 v(vbla)=0.5
+ v(xb.pg)={vdd-0.45} v(xb.dd)={vdd-0.45} v(xb.n1)=0.35 v(xb.u)=0.55 v(xb.uc)=0.3
+ v(xb.w)=0.3 v(xb.src)=0.2 v(vbb)=0.5 v(vblb)=0.5

.save v(vba) v(vbb) v(xa.pg) v(xb.pg)

.control
optran 1 1 1 0 10u 0
op
set sa = "$&v(vba)"
set sb = "$&v(vbb)"
strcmp ea "$sa" ""
strcmp eb "$sb" ""
set pa = "$&v(xa.pg)"
set pb = "$&v(xb.pg)"
setplot const
let opok = 1
if $ea = 0
  let opok = 0
end
if $eb = 0
  let opok = 0
end
if opok = 0
  echo "ERROR: operating point failed; no start-up figure"
  let refa = -1
  let refb = -1
else
  let refa = $sa
  let refb = $sb
  * the mirror gate sits near VDD only in the zero-current state, which is no reference
  let pgon = ((vdd - $pa) gt 0.2) * ((vdd - $pb) gt 0.2)
  if pgon = 0
    echo "no start: the reference operating point carries no current"
    let opok = 0
  end
end
tran 50n 215u
let ok = const.opok
let ix = vector(length(time))
let nlast = length(time) - 1
* B: last sample outside the 1 % band, from t = 0
let badb = abs(v(vbb) - const.refb) gt 0.01*const.refb
if badb[nlast] > 0
  echo "no start: zero-current case (B) never settles within 1 %"
  let ok = 0
end
* A: the same, from the moment VDD reaches 99 %
let after = time ge const.t99
let bada = (abs(v(vba) - const.refa) gt 0.01*const.refa) * after
if bada[nlast] > 0
  echo "no start: ramp case (A) never settles within 1 %"
  let ok = 0
end
if ok > 0
  let lastb = vecmax(badb*ix)
  let tb = time[lastb + 1]
  let lasta = vecmax(bada*ix)
  let ta = 0
  if lasta > 0
    let ta = time[lasta + 1] - const.t99
  end
  let sa_us = 1e6*ta
  let sb_us = 1e6*tb
  let s_us = sb_us
  if sa_us > sb_us
    let s_us = sa_us
  end
  echo "settle_ramp_us = $&sa_us"
  echo "settle_zero_us = $&sb_us"
  echo "settle_us = $&s_us"
end
.endc
.end
