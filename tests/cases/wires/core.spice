.subckt core RF D1 D2 D3 D4 G1 G2 G3 G4 VSS
X11 D1__a G1__a VSS__s1a VSS__hub sg13_lv_nmos w=2u l=0.13u
X12 VSS__s1b G1__b D1__b VSS__hub sg13_lv_nmos w=2u l=0.13u
X21 D2__a G2__a VSS__s2a VSS__hub sg13_lv_nmos
+ w=2u l=0.13u
X22 D2__b G2__b VSS__s2b VSS__hub sg13_lv_nmos w=2u l=0.13u
X23 VSS__s2c G2__c D2__c VSS__hub sg13_lv_nmos w=2u l=0.13u
X31 D3__a G3__a VSS__s3a VSS__hub sg13_lv_nmos w=2u l=0.13u
X41 D4__a G4__a VSS__s4a VSS__hub sg13_lv_nmos w=2u l=0.13u
X42 VSS__s4b G4__b D4__a VSS__hub sg13_lv_nmos w=2u l=0.13u
X90 VSS__hub VSS__hub VSS__s4b VSS__hub sg13_lv_nmos w=2u l=0.13u
X91 xgate_gt__t1 VSS__p1 cap_cmim l=30u w=30u
X92 xgate_gt VSS__p2 cap_cmim l=30u w=30u
X93 G1__a VSS__s1a cap_cmim l=5u w=5u
X94 RF G1 cap_cmim l=30u w=30u
X95 xgate_gt__t1 G2__a VSS__hub rppd l=20u w=0.5u
Rw1 D1 D1__m 1.0
Rw2 D1__m D1__a 2.0
Rw3 D1__m D1__b 2.0
Rw4 D1__a D1__b 4.0
Rw5 D2 D2__a 0.2
Rw6 D2__a D2__b 0.6
Rw7 D2__b D2__c 0.6
Rw8 D2 D2__c 0.3
Rw9 D3 D3__m 0.4
Rw10 D3__m D3__a 0.6
Rw11 D3__m D3__x 0.6
Rw12 D3__x D3__a 0.6
Rw13 D4 D4__a 0.9
Rw14 G1 G1__m 0.5
Rw15 G1__m G1__a 0.6
Rw16 G1__m G1__b 0.3
Rw17 G2 G2__a 1.0
Rw18 G2__a G2__b 0.25
Rw19 G2__b G2__c 0.25
Rw20 G2 G2__c 3.0
Rw21 G3 G3__a 1250m
Rw22 G4 G4__a 0.2
Rw23 G4__a G4__b 0.4
Rw24 G4 G4__b 0.6
Rw25 VSS VSS__hub 0.1
Rw26 VSS__hub VSS__s1a 1.0
Rw27 VSS__hub VSS__s1b 1.0
Rw28 VSS__hub VSS__s2a 3.0
Rw29 VSS__hub VSS__s2b 3.0
Rw30 VSS__hub VSS__s2c 3.0
Rw31 VSS__hub VSS__s3a 0.5
Rw32 VSS__hub VSS__s4a 2.0
Rw33 VSS__hub VSS__s4b 2.0
Rw34 VSS__s1b VSS__s2a 1.0
Rw35 VSS__hub VSS__p1 0.2
Rw36 VSS__p1 VSS__p2 0.4
Rw37 VSS__p2 VSS 0.3
Rw38 xgate_gt xgate_gt__t1
+ 0.5
Rw39 RF RF__a 0.1
Rfloat0 net_9 0 1e15
Rfloat1 VSS__hub 0 1e15
Cw0 D1__a G1__a 4.2e-16
Cw1 VSS__p1 xgate_gt__t1 1e-15
.ends core
