.subckt ossel_cell_end G D VSS
* mixing device
xm D G VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16 $ 16 x 2 um: drain 26 fF fits 90 % of the 35 fF end shunt, and with the inner cells isolation stays above 20 dB

* end dummies
xdl VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xdr VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* padding
xpg G VSS cap_cmim w=7.2u l=7.2u $ 78 fF brings the gate node to 124 fF, 90 % of the 138 fF shunt
xpd D VSS cap_cmim w=2u l=2u $ smallest unit, 6 fF; the HPin or HPterm plate takes the rest of 35 fF

* wire load
xwg G VSS cparasitic c=3f
xwd D VSS cparasitic c=2f
.ends ossel_cell_end
