.include ossel_core.spice
.include ossel_coil.spice

.subckt ossel_mixer RF LO IF VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 frf=18g flo=17g
xcore RF LO IF VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 G1 G2 G3 G4 D1 D2 D3 D4 HPI HPT IFM IFO ossel_core

* gate line, 0.5 dB chebyshev at 50 ohm and 40 GHz
xlg12 G1 G2 ossel_coil l=0.250n f={frf}
xlg23 G2 G3 ossel_coil l=0.267n f={frf}
xlg34 G3 G4 ossel_coil l=0.250n f={frf}

* drain line, butterworth at 50 ohm and 40 GHz
xld12 D1 D2 ossel_coil l=0.248n f={flo}
xld23 D2 D3 ossel_coil l=0.398n f={flo}
xld34 D3 D4 ossel_coil l=0.248n f={flo}

* shunt coils of HPin and HPterm
xlhpi HPI VSS ossel_coil l=1.83n f={flo}
xlhpt HPT VSS ossel_coil l=1.83n f={flo}

* if t-network, Lifdc returns the rectified LO current to VSS
xlif1 D4 IFM ossel_coil l=5n
xlifdc IFM VSS ossel_coil l=9.5n
xlif2 IFM IFO ossel_coil l=2n
.ends ossel_mixer
