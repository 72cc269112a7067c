.subckt core VSS G4 G3 G2 G1 D4 D3 D2 D1 RF
Cw1 VSS__p1 xgate_gt__t1 1e-15
Cw0 D1__a G1__a 4.2e-16
Rfloat1 VSS__hub 0 1e15
Rfloat0 net_9 0 1e15
Rw39 RF__a RF 0.1
Rw38 xgate_gt__t1 xgate_gt 0.5
Rw37 VSS VSS__p2 0.3
Rw36 VSS__p2 VSS__p1 0.4
Rw35 VSS__p1 VSS__hub 0.2
Rw34 VSS__s2a VSS__s1b 1.0
Rw33 VSS__s4b VSS__hub 2.0
Rw32 VSS__s4a VSS__hub 2.0
Rw31 VSS__s3a VSS__hub 0.5
Rw30 VSS__s2c VSS__hub 3.0
Rw29 VSS__s2b VSS__hub 3.0
Rw28 VSS__s2a VSS__hub 3.0
Rw27 VSS__s1b VSS__hub 1.0
Rw26 VSS__s1a VSS__hub 1.0
Rw25 VSS__hub VSS 0.1
Rw24 G4__b G4 0.6
Rw23 G4__b G4__a 0.4
Rw22 G4__a G4 0.2
Rw21 G3__a G3 1250m
Rw20 G2__c G2 3.0
Rw19 G2__c G2__b 0.25
Rw18 G2__b G2__a 0.25
Rw17 G2__a G2 1.0
Rw16 G1__b G1__m 0.3
Rw15 G1__a G1__m 0.6
Rw14 G1__m G1 0.5
Rw13 D4__a D4 0.9
Rw12 D3__a D3__x 0.6
Rw11 D3__x D3__m 0.6
Rw10 D3__a D3__m 0.6
Rw9 D3__m D3 0.4
Rw8 D2__c D2 0.3
Rw7 D2__c D2__b 0.6
Rw6 D2__b D2__a 0.6
Rw5 D2__a D2 0.2
Rw4 D1__b D1__a 4.0
Rw3 D1__b D1__m 2.0
Rw2 D1__a D1__m 2.0
Rw1 D1__m D1 1.0
X95 xgate_gt__t1 G2__a VSS__hub rppd l=20u w=0.5u
X94 RF G1 cap_cmim l=30u w=30u
X93 G1__a VSS__s1a cap_cmim l=5u w=5u
X92 xgate_gt VSS__p2 cap_cmim l=30u w=30u
X91 xgate_gt__t1 VSS__p1 cap_cmim l=30u w=30u
X90 VSS__hub VSS__hub VSS__s4b VSS__hub sg13_lv_nmos w=2u l=0.13u
X42 D4__a G4__b VSS__s4b VSS__hub sg13_lv_nmos w=2u l=0.13u
X41 VSS__s4a G4__a
+ D4__a VSS__hub sg13_lv_nmos
+ w=2u l=0.13u
X31 VSS__s3a G3__a D3__a VSS__hub sg13_lv_nmos w=2u l=0.13u
X23 D2__c G2__c VSS__s2c VSS__hub sg13_lv_nmos w=2u l=0.13u
X22 VSS__s2b G2__b D2__b VSS__hub sg13_lv_nmos w=2u l=0.13u
X21 VSS__s2a G2__a D2__a VSS__hub sg13_lv_nmos w=2u l=0.13u
X12 D1__b G1__b VSS__s1b VSS__hub sg13_lv_nmos w=2u l=0.13u
X11 VSS__s1a G1__a D1__a VSS__hub sg13_lv_nmos w=2u l=0.13u
.ends
