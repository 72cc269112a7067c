.subckt ossel_cell_inner G D VSS
* mixing device
xm D G VSS VSS sg13_lv_nmos w=80u l=0.13u ng=40 $ 40 x 2 um: 115 fF of gate at 0.62 V fits the 210 fF shunt; wider gains under 0.3 dB at 18 GHz and costs isolation

* end dummies
xdl VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xdr VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* padding
xpg G VSS cap_cmim w=5.45u l=5.45u $ 45 fF: brings the extracted node to 90 % of 210 fF at slow; 5.5 um goes over
xpd D VSS cap_cmim w=5.15u l=5.2u $ 40 fF: brings the extracted node to 90 % of 143 fF at slow; 5.2 um square goes over
.ends ossel_cell_inner
