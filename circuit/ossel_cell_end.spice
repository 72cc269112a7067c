.subckt ossel_cell_end G D VSS
* mixing device
xm D G VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16 $ 16 x 2 um: drain 28 fF, 31.1 fF with its wiring at tt, fits 90 % of the 35 fF end shunt, and with the inner cells isolation stays above 20 dB

* end dummies
xdl VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xdr VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* padding
xpg G VSS cap_cmim w=4.65u l=4.65u $ 32 fF: extracted node 90.7 fF, 93.8 fF at slow (signoff run signoff/ossel_cell_end.toml, wire resistance extracted); with the 30 fF of Cdcb's plates on g1 (or the matching cap at G4) that is 90 % of 138 fF, and 4.7 um goes over

* no drain padding: device and wiring take 31.3 fF at slow of the 31.5 fF (90 % of 35 fF; same run), and the smallest unit is 6 fF
.ends ossel_cell_end
