* noise, first run: the large-signal transient at 18 GHz whose last lo period the frozen points of
* bench/noise_points.sp hold (bench/noise.py runs both)
.include ../circuit/ossel_mixer.spice
.param code=8 frf=18g flo=17g prf=-33 plo=4
.include mixer_ports.inc
.save v(if) v(rfs) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4)

.include noise_holds.inc

.control
* large signal: lo on, rf tone for the conversion gain
tran 0.5p 10n 0 1p
write noise_tran
.endc
.end
