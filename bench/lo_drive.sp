* lo_drive: conversion loss at 18 GHz against LO power (0 to 8 dBm), code 1000
.include ../circuit/ossel_mixer.spice
.param code=8 frf=18g flo=17g prf=-33 plo=4
.include mixer_ports.inc
.save v(if)

.control
foreach lo 0 2 4 6 8
  alterparam plo = $lo
  reset
  tran 0.5p 10n 0 1p
  write lo_drive_$lo
  destroy all
end
.endc
.end
