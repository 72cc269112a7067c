* mix18: conversion loss at 18 GHz, code 1000
.include ../circuit/ossel_mixer.spice
.param code=8 frf=18g flo=17g prf=-33 plo=4
.include mixer_ports.inc
.include rf_options.inc
.save v(if) v(rf) i(vrf) v(xdut.d4)

.control
tran 0.5p 7n 0 1p
write mix18
.endc
.end
