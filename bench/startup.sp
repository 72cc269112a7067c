* startup: time for VB to settle within 1 %, the worse of a 200 us supply ramp and the zero-current state
* two whole mixers, RF and LO off, run in one transient: A ramps VDD and is timed from 99 % of VDD;
* B has VDD up and is held at zero current by .ic (without uic, so the held state is a DC solution)
* and released at 0; the reference comes from a separate operating point; a generator that never
* starts prints no figure
.include ../circuit/ossel_mixer.spice

.csparam vdd={vdd}
.param t99={0.99*200u}
.csparam t99={t99}

* A: slow supply ramp, code 1000 with TRIM3 following VDD
vdda vdda 0 dc {vdd} pwl(0 0 200u {vdd})
vt3a t3as 0 dc {vdd} pwl(0 0 200u {vdd})
rt3a t3as t3a 1k
rt2a t2a 0 1k
rt1a t1a 0 1k
rt0a t0a 0 1k
vrfa rfas 0 dc 0
rrfa rfas rfa 50
vloa loas 0 dc 0
rloa loas loa 50
rifa ifa 0 50
xa rfa loa ifa vdda 0 t3a t2a t1a t0a ossel_mixer

* B: zero-current state with VDD up
vddb vddb 0 dc {vdd}
vt3b t3bs 0 dc {vdd}
rt3b t3bs t3b 1k
rt2b t2b 0 1k
rt1b t1b 0 1k
rt0b t0b 0 1k
vrfb rfbs 0 dc 0
rrfb rfbs rfb 50
vlob lobs 0 dc 0
rlob lobs lob 50
rifb ifb 0 50
xb rfb lob ifb vddb 0 t3b t2b t1b t0b ossel_mixer

* the gate line follows VB at DC, so holding VB holds it too
.ic v(xb.xcore.xbias_pg)={vdd} v(xb.xcore.xbias_dd)={vdd} v(xb.xcore.xbias_n1)=0
+ v(xb.xcore.xbias_ns)=0 v(xb.xcore.xbias_u)=0 v(xb.xcore.xbias_uc)=0 v(xb.xcore.xbias_w)=0
+ v(xb.xcore.xbias_src)=0 v(xb.xcore.vb)=0

* The separate operating point is steered to the running state: without the start-up device the
* zero-current state is a valid DC solution too, and an op that landed there would make a stuck
* generator look settled. The nodeset values are only Newton's first guess.
.nodeset v(xa.xcore.xbias_pg)={vdd-0.45} v(xa.xcore.xbias_dd)={vdd-0.45} v(xa.xcore.xbias_n1)=0.35
+ v(xa.xcore.xbias_u)=0.55 v(xa.xcore.xbias_uc)=0.3 v(xa.xcore.xbias_w)=0.3
+ v(xa.xcore.xbias_src)=0.2 v(xa.xcore.vb)=0.5
+ v(xb.xcore.xbias_pg)={vdd-0.45} v(xb.xcore.xbias_dd)={vdd-0.45} v(xb.xcore.xbias_n1)=0.35
+ v(xb.xcore.xbias_u)=0.55 v(xb.xcore.xbias_uc)=0.3 v(xb.xcore.xbias_w)=0.3
+ v(xb.xcore.xbias_src)=0.2 v(xb.xcore.vb)=0.5

.save v(xa.xcore.vb) v(xb.xcore.vb) v(xa.xcore.xbias_pg) v(xb.xcore.xbias_pg)

.control
optran 1 1 1 0 10u 0
op
set sa = "$&v(xa.xcore.vb)"
set sb = "$&v(xb.xcore.vb)"
strcmp ea "$sa" ""
strcmp eb "$sb" ""
set pa = "$&v(xa.xcore.xbias_pg)"
set pb = "$&v(xb.xcore.xbias_pg)"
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
let badb = abs(v(xb.xcore.vb) - const.refb) gt 0.01*const.refb
if badb[nlast] > 0
  echo "no start: zero-current case (B) never settles within 1 %"
  let ok = 0
end
* A: the same, from the moment VDD reaches 99 %
let after = time ge const.t99
let bada = (abs(v(xa.xcore.vb) - const.refa) gt 0.01*const.refa) * after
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
