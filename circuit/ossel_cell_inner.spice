.subckt ossel_cell_inner G D VSS
* mixing device
xm D G VSS VSS sg13_lv_nmos w=80u l=0.13u ng=40 $ 40 x 2 um: 108 fF of gate fits the 210 fF shunt; wider gains under 0.3 dB at 18 GHz and costs isolation

* end dummies
xdl VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xdr VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* padding
xpg G VSS cap_cmim w=7.2u l=7.2u $ 78 fF brings the gate node to 189 fF, 90 % of 210 fF
xpd D VSS cap_cmim w=6.5u l=6.5u $ 63 fF brings the drain node to 129 fF, 90 % of 143 fF

* wire load
xwg G VSS cparasitic c=3f
xwd D VSS cparasitic c=2f
.ends ossel_cell_inner
