.subckt ossel_cell_end G D VSS
* mixing device
xm D G VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16 $ 16 x 2 um: its drain with wiring fits 90 % of the 35 fF end shunt; wider costs isolation (doc/design_note.rst, cell widths)

* end dummies
xdl VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xdr VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* padding
xpg G VSS cap_cmim w=4.65u l=4.65u $ 32 fF: the extracted node and the 30 fF set aside for Cdcb's plates on G1 (or the matching cap at G4) come to 90 % of 138 fF at slow; 4.7 um goes over

* no drain padding: device and wiring fill 90 % of the 35 fF shunt, and the smallest unit is 6 fF
.ends ossel_cell_end
