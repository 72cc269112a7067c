.subckt core RF D1 D2 D3 D4 G1 G2 G3 G4 VSS
X11 D1 G1 VSS VSS sg13_lv_nmos w=2u l=0.13u
X12 VSS G1 D1 VSS sg13_lv_nmos w=2u l=0.13u
X21 D2 G2 VSS VSS sg13_lv_nmos
X22 D2 G2 VSS VSS sg13_lv_nmos w=2u l=0.13u
X23 VSS G2 D2 VSS sg13_lv_nmos w=2u l=0.13u
X31 D3 G3 VSS VSS sg13_lv_nmos w=2u l=0.13u
X41 D4 G4 VSS VSS sg13_lv_nmos w=2u l=0.13u
X42 VSS G4 D4 VSS sg13_lv_nmos w=2u l=0.13u
X90 VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u
X91 xgate_gt VSS cap_cmim l=30u w=30u
X92 xgate_gt VSS cap_cmim l=30u w=30u
X93 G1 VSS cap_cmim l=5u w=5u
X94 RF G1 cap_cmim l=30u w=30u
X95 xgate_gt G2 VSS rppd l=20u w=0.5u
C0 D1 G1 4.2e-16
C1 VSS xgate_gt 1e-15
.ends core
