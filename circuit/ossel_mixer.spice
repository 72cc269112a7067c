.include ossel_core.spice
.include ossel_coil.spice
* the leads of the drawn core, written by `make layout`
.include ../build/layout/ossel_leads.spice

.subckt ossel_mixer RF LO IF VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 frf=18g flo=17g
xcore RFK LOK IFK VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 G1 G2 G3 G4 D1 D2 D3 D4 HPI HPT IFM IFO ossel_core
* each lead between its core pin and its coil or port
xleads G1 G1C G2 G2A G2B G3 G3A G3B G4 G4C D1 D1C D2 D2A D2B D3 D3A D3B D4 D4C D4I RFK RF LOK LO IFK IF
+ HPI HPIC HPT HPTC IFM IFMC IFO IFOC ossel_leads

* gate line, 0.5 dB chebyshev at 50 ohm and 40 GHz; each coil outside the core is the ladder's
* inductance less the leads in series with it as drawn, so a core drawn with other leads detunes the line
xlg12 G1C G2A ossel_coil l=0.2008n f={frf} $ 0.250 nH less 26.11 + 23.07 pH of drawn leads (l_g1, l_g2a)
xlg23 G2B G3A ossel_coil l=0.2209n f={frf} $ 0.267 nH less 23.07 + 23.07 pH of drawn leads (l_g2b, l_g3a)
xlg34 G3B G4C ossel_coil l=0.2008n f={frf} $ 0.250 nH less 23.07 + 26.11 pH of drawn leads (l_g3b, l_g4)

* drain line, butterworth at 50 ohm and 40 GHz
xld12 D1C D2A ossel_coil l=0.2231n f={flo} $ 0.248 nH less 12.84 + 12.03 pH of drawn leads (l_d1, l_d2a)
xld23 D2B D3A ossel_coil l=0.3739n f={flo} $ 0.398 nH less 12.03 + 12.03 pH of drawn leads (l_d2b, l_d3a)
xld34 D3B D4C ossel_coil l=0.2231n f={flo} $ 0.248 nH less 12.03 + 12.84 pH of drawn leads (l_d3b, l_d4)

* shunt coils of HPin and HPterm
xlhpi HPIC VSS ossel_coil l=1.8295n f={flo} $ 1.83 nH less 0.53 pH of drawn leads (l_hpi)
xlhpt HPTC VSS ossel_coil l=1.8295n f={flo} $ 1.83 nH less 0.53 pH of drawn leads (l_hpt)

* if t-network, Lifdc returns the rectified LO current to VSS; the IFM lead joins all three coils
* to Cif, so no coil is shortened by it
xlif1 D4I IFMC ossel_coil l=4.9861n $ 5 nH less 13.95 pH of drawn leads (l_d4i)
xlifdc IFMC VSS ossel_coil l=9.5n
xlif2 IFMC IFOC ossel_coil l=1.9993n $ 2 nH less 0.74 pH of drawn leads (l_ifo)
.ends ossel_mixer
